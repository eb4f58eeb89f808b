Open-loop gain, attempt 4: M6 at 50 um
======================================

Change: M6 at 50 um instead of 60 um, for a higher Vgs6 under the load cascode.

Run: ``signoff sim signoff/mpd_tia.toml loop --corner C`` on a working copy of the op-amp,
schematic, 3 pF.

a0_db: 66.7 dB at tt and 63.9 dB at fast, against 70 dB, within 0.6 dB of the first cut. Not
kept. The cause is in opamp_open_loop_gain.rst.
