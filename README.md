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

In operation the op-amp's sensing gate sits on the summing node, and the output follows the photocurrent. For trim the photodiode is isolated, trim_en moves the sensing gate to vref, the loop opens, and the logic runs a successive-approximation search of the DAC code with three latch votes a bit (2.4 ms at a 10 kHz clock). The design and its derivation are in doc/design.rst, the blocks in doc/blocks_bias_dac.rst and doc/blocks_latch_logic.rst, the benches in doc/benches.rst, the layout in doc/layout.rst, the crossing corners in doc/crossings.rst, and the review in doc/design_review.rst.

## Results

Every figure below is from one run of `.ci/run` on a clean clone, that is `signoff run signoff/mpd_tia.toml` and `signoff run signoff/mpd_core.toml`, at tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives). Where a row takes mismatch samples, the range over the samples is given.

The op-amp core with its trim DAC (mpd_core) is drawn (doc/layout.rst). Both configurations list it with its layout, so the channel's benches simulate its extracted netlist (Magic, capacitance only), while the bias, gates, mid-rail, latch and feedback network, which are not drawn, stay schematic. The view column says "extracted core" for such runs. signoff's own table labels these rows "on the schematic", while the cells file of every channel bench in the run holds mpd_core as "extracted by Magic". The block benches and the headroom bench run on schematics, the headroom bench because its device probes need the schematic's device names (doc/benches.rst).

| Row | Limit | tt | slow | fast | View | Status |
|---|---|---|---|---|---|---|
| channel_gain_typical (kOhm) | 24.75 to 25.25 | 24.97 | | | extracted core | met |
| channel_gain, 2 samples (kOhm) | 22 to 28 | 24.94 to 24.97 | 27.17 to 27.21 | 22.69 to 22.72 | extracted core | met |
| channel_offset, 2 samples (mV) | -0.4 to 0.4 | -0.155 to -0.137 | -0.106 to 0.017 | -0.131 to -0.106 | extracted core | met |
| input_noise, Cpd 1.5 / 3 pF (nA rms) | at most 2.5 | 1.45 / 1.52 | 1.20 / 1.26 | 1.69 / 1.77 | extracted core | met |
| input_noise_supply, Cpd 1.5 / 3 pF (nA rms) | at most 2.5 | 1.67 / 1.78 | 1.46 / 1.56 | 1.90 / 2.00 | extracted core | met |
| bandwidth, Cpd 1.5 / 3 pF (MHz) | at least 2 | 3.70 / 3.92 | 2.96 / 3.12 | 4.83 / 5.03 | extracted core | met |
| peaking (dB) | under 2 | 0 | 0 | 0 | extracted core | met |
| phase_margin, Cpd 1.5 / 3 pF (deg) | at least 55 | 79.4 / 74.0 | 90.5 / 85.0 | 68.7 / 63.4 | extracted core | met |
| offset_trimmed, 30 samples (mV) | -0.4 to 0.4 | -0.204 to 0.018 | -0.166 to 0.011 | -0.166 to 0.095 | extracted core | met |
| trim_range, 30 samples (mV) | at least 0 | 6.24 to 7.34 | 4.85 to 6.07 | 7.25 to 8.71 | extracted core | met |
| offset_untrimmed, 30 samples (mV) | reported | -0.25 to 1.17 | -0.17 to 1.27 | 0.17 to 1.55 | extracted core | reported |
| offset_drift, 30 samples (mV) | at most 1 (stretch) | 0.08 to 0.22 | | | extracted core | met |
| nonlinearity (% FS) | at most 0.2 | 0.0015 | 0.0011 | 0.0021 | extracted core | met |
| output_swing (V) | at least 0.9 | 1.18 | 1.07 | 1.26 | extracted core | met |
| supply_current (mA) | at most 0.62 | 0.278 | | | extracted core | met |
| opamp_gain (dB) | at least 70 | 67.3 | 67.6 | 63.7 | extracted core | out of reach, pending |
| saturation_margin (mV) | at least 30 | -3.6 | -5.3 | -91.9 | schematic | out of reach, pending |
| bias_tail_current (uA) | 31.5 to 38.5 | 34.97 | 34.32 | 35.51 | schematic | met |
| dac_step (nA) | 94 to 115 | 104.2 | 101.4 | 110.2 | schematic | met |
| dac_monotonic (LSB) | at least 0.5 | 1.00 | 1.00 | 1.00 | schematic | met |
| latch_decisions | 0 | 0 | 0 | 0 | schematic | met |
| latch_offset (mV) | -10 to 10 | 2.46 | 1.88 | 3.09 | schematic | met |
| midrail_level (mV) | -2 to 2 | -0.07 | -0.31 | -0.04 | schematic | met |
| midrail_settle (us) | at most 50 | 2.5 | 3.1 | 2.1 | schematic | met |
| tgate_ron (Ohm) | at most 500 | 189 | 304 | 163 | schematic | met |
| logic_reset (outputs) | 0 | 0 | | | RTL | met |
| mpd_core input_noise, Cpd 1.5 / 3 pF (nA rms) | at most 2.5 | 1.45 / 1.52 | 1.20 / 1.26 | 1.69 / 1.77 | extracted core | met |
| model_bandwidth, logic_bench, logic_route, logic_setup_slack, logic_hold_slack | | | | | | not built, pending |

mpd_core passes the kit's DRC with no error and matches its schematic in LVS, with an area of 23102 um2 (SIGNOFF PASS). Its own checks of LU.b and the wide-metal spacing (`make rule-checks`) find no violation. The planted faults that exist are caught: the sensing-gate switch's NMOS at the kit's minimum width fails tgate_ron, and the DAC's bit 3 drawn onto the wrong loads fails LVS.

The offsets are after trim unless the row says untrimmed. The op-amp's open-loop gain is below the 70 dB that the trim budget asked for, and its load stack leaves saturation at ff and 85 C. Both rows are recorded as out of reach after three attempts each (doc/failures/opamp_saturation_margin.rst, doc/failures/opamp_open_loop_gain.rst). The shift of about one LSB that the low gain gives the trimmed offset is carried by the half-step cell, which now steers into ld_a, so every trimmed sample lies within 0.21 mV. With 10 nV/rtHz on vref and 100 nV/rtHz on vdd the noise stays at 2.0 nA at worst. doc/noise_vs_density.csv (`make noise-density`, fast, extracted core) gives the noise against each density. The channel reaches 2.5 nA with a little over 20 nV/rtHz on vref, or just under 400 nV/rtHz on vdd, alone.

The crossing corners (ff, 85 C, 1.08 V; ss, 85 C, 1.08 V with wcs passives; ss with bcs passives; ff with wcs passives) are run by `make crossings` outside CI and recorded in doc/crossings.rst, the loop and trim benches with the extracted core, the block and headroom benches on schematics. There the trimmed offsets lie within 0.24 mV, the phase margin is 62.8 degrees at worst, saturation_margin and opamp_gain miss as at the fast corner, and dac_step gives 90.8 nA against its 94 nA at ss, 85 C, 1.08 V. Everything not yet met or not yet built is listed in signoff/pending: the real-number model, the logic bench and flow, the fuse load without a clock edge, the datasheet and two planted faults.

## Use

The tools the project needs are on the machine's PATH: ngspice 45 with its d_cosim code model and the Icarus bridge (ivlng), Icarus Verilog 13, KLayout with its Python module, GNU make, Python 3 with numpy, pytest and klayout, the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`), and `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. signoff/mpd_core.toml ends with SIGNOFF PASS. signoff/mpd_tia.toml ends with SIGNOFF OPEN, because the rows and parts in signoff/pending are still open.

The main job, a whole trim search and a full-scale step of the channel at the typical corner:

    make channel

The drawn core, its picture and the own rule checks:

    make layout
    make layout-png
    make rule-checks

The tests (the logic's Icarus test, the Python tests of the bench scripts, the noise units and the rule checks, and the rule checks on the drawn core):

    make test

`make signoff` runs every check of both configurations, and `.ci/run` builds everything, runs the tests and the sign-off, and prints signoff/pending. Two longer records run outside CI: `make crossings` (doc/crossings.rst) and `make noise-density` (doc/noise_vs_density.csv).

## Layout of the tree

| path | content |
|---|---|
| circuits/ | one block a file, hand-written SPICE, except mpd_trim_dac.sp, which scripts/gen_trim_dac.py writes |
| rtl/ | mpd_trim_sar.sv, the trim logic |
| benches/ | ngspice decks and the command benches (trim.py, logic.sh) |
| layout/ | mpd_core.py, the klayout.db script of the drawn core, and rule_checks.py, the own checks of LU.b and the wide-metal spacing |
| signoff/ | the configurations of the channel (mpd_tia) and of the drawn core (mpd_core), their locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, kept outside signoff/ so that CI does not run it |
| tests/ | Icarus and pytest tests; tests/cases holds their inputs, tests/faults the planted faults |
| doc/ | design notes, the review table and the notes on design failures (doc/failures) |
