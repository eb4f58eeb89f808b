# Monitor-photodiode transimpedance channel

A trimmed, low-noise transimpedance channel for the monitor photodiode of a laser driver, in IHP SG13G2 (sg13_lv MOS, rppd, cap_cmim) at 1.2 V. It turns 0 to 28 uA of photocurrent into 0.2 V + 25 kOhm x Ipd for the chip's monitor ADC (2 pF), with an integrated input noise under 2.5 nA rms from 1 kHz to 2 MHz. A 6-bit current DAC, searched by on-chip logic through a StrongARM latch, trims the input offset.

```
                 Cf 2 pF (cap_cmim)
           +---------||----------+
           +-------/\/\/\--------+   Rf 25 kOhm (rppd)
           |                     |
 pd (sum) -+--o/o--+             |
 Cpd, Idark  TG op |  sg         |
 vref --+--o/o-----+--> inn      |
        |  TG trim      mpd_opamp +--+--> out (ADC, 2 pF)
        +-------------> inp      |  |
                        ld_a ld_b   +--> mpd_latch inp, inn <-- mpd_midrail (on in trim)
 ibias --> mpd_bias --> vbp  |      |       |
                  mpd_trim_dac      |       q = cmp --> mpd_trim_sar --> code[5:0], trim_en
                  (code, half = trim_en) <--------------------------------+
```

In operation the op-amp's sensing gate sits on the summing node, and the output follows the photocurrent. For trim the photodiode is isolated, trim_en moves the sensing gate to vref, the loop opens, and the logic runs a successive-approximation search of the DAC code with three latch votes a bit (2.4 ms at a 10 kHz clock). The design and its derivation are in doc/design.rst, the blocks in doc/blocks_bias_dac.rst and doc/blocks_latch_logic.rst, the benches in doc/benches.rst, and the plan's review in doc/design_review.rst.

## Results

Every figure below is from one run of `signoff run signoff/mpd_tia.toml` on the schematic (no layout is drawn yet), at tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives). Where a row takes mismatch samples, the range over the samples is given. The channel rows come from a transient of the whole channel in which the logic runs its own search in ngspice.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| channel_gain_typical (kOhm) | 24.75 to 25.25 | 24.97 | | | met |
| channel_gain, 2 samples (kOhm) | 22 to 28 | 24.97 | 27.21 | 22.72 | met |
| channel_offset, 2 samples (mV) | -0.4 to 0.4 | 0.19 to 0.22 | 0.12 to 0.19 | 0.27 to 0.35 | met |
| input_noise, Cpd 1.5 / 3 pF (nA rms) | at most 2.5 | 1.45 / 1.52 | 1.20 / 1.26 | 1.69 / 1.77 | met |
| bandwidth, Cpd 1.5 / 3 pF (MHz) | at least 2 | 3.68 / 3.89 | 2.96 / 3.11 | 4.78 / 4.99 | met |
| peaking (dB) | under 2 | 0 | 0 | 0 | met |
| phase_margin, Cpd 1.5 / 3 pF (deg) | at least 55 | 80.5 / 75.0 | 91.7 / 85.9 | 69.8 / 64.4 | met |
| offset_trimmed, 30 samples (mV) | -0.4 to 0.4 | 0.02 to 0.25 | 0.01 to 0.21 | 0.12 to 0.38 | met |
| trim_range, 30 samples (mV) | at least 0 | 6.08 to 7.25 | 4.69 to 6.01 | 7.09 to 8.43 | met |
| offset_untrimmed, 30 samples (mV) | reported | -0.02 to 1.29 | 0.07 to 1.37 | 0.40 to 1.68 | reported |
| offset_drift, 30 samples (mV) | at most 1 (stretch) | 0.12 to 0.46 | | | met |
| nonlinearity (% FS) | at most 0.2 | 0.0015 | 0.0011 | 0.0022 | met |
| output_swing (V) | at least 0.9 | 1.18 | 1.07 | 1.26 | met |
| supply_current (mA) | at most 0.62 | 0.278 | | | met |
| logic_reset (outputs) | 0 | 0 | | | met |
| opamp_gain (dB) | at least 70 | 67.3 | 67.6 | 63.7 | missed, pending |
| tgate_ron (Ohm) | at most 500 | 189 | 304 | 163 | met |
| model_bandwidth, logic_bench, logic_route, logic_setup_slack, logic_hold_slack | | | | | not built, pending |

The offsets are after trim unless the row says untrimmed. The trimmed offsets carry a positive shift of about 0.2 mV, because the search nulls the offset with the output at mid-rail while the channel rests at 0.2 V and the op-amp's gain is below 70 dB (doc/design.rst). Everything not yet met or not yet built is listed in signoff/pending: the drawn core and its analog configuration, the real-number model, the logic bench and flow, the datasheet and the planted faults.

## Use

The tools the project needs are on the machine's PATH: ngspice 45 with its d_cosim code model and the Icarus bridge (ivlng), Icarus Verilog 13, GNU make, Python 3 with numpy and pytest, the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`), and `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. The first cut ends with SIGNOFF OPEN, because the rows and parts in signoff/pending are still open.

The main job, a whole trim search and a full-scale step of the channel at the typical corner:

    make channel

The tests (the logic's Icarus test and the Python tests of the bench scripts and the noise units):

    make test

`make signoff` runs every check of the configuration, and `.ci/run` builds everything, runs the tests and the sign-off, and prints signoff/pending.

## Layout of the tree

| path | content |
|---|---|
| circuits/ | one block a file, hand-written SPICE, except mpd_trim_dac.sp, which scripts/gen_trim_dac.py writes |
| rtl/ | mpd_trim_sar.sv, the trim logic |
| benches/ | ngspice decks and the command benches (trim.py, logic.sh) |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | Icarus and pytest tests; tests/cases holds their inputs |
| doc/ | design notes, the review table and the notes on design failures (doc/failures) |
