Open-loop gain, attempt 3: wider loads and cascodes
===================================================

Change: the loads M3/M4 and the cascodes Mc3/Mc4 twice as wide, for a lower saturation voltage
under ld_b.

Run: ``signoff sim signoff/mpd_tia.toml loop --corner C`` on a working copy of the op-amp,
schematic, 3 pF.

a0_db: 67.8 dB at tt and 63.4 dB at fast, against 70 dB, within 0.5 dB of the first cut. Not
kept. The cause, the input device's output resistance setting the first stage, is in
opamp_open_loop_gain.rst.
