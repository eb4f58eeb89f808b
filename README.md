# Monitor-photodiode transimpedance channel

A trimmed, low-noise transimpedance channel for the monitor photodiode of a laser driver, in IHP SG13G2 (sg13_lv MOS, rppd, cap_cmim) at 1.2 V. It turns 0 to 28 uA of photocurrent into 0.2 V + 25 kOhm x Ipd for the chip's monitor ADC (2 pF), with an integrated input noise under 2.5 nA rms from 1 kHz to 2 MHz. A second range takes 0 to 280 uA at 2.5 kOhm for high-power lasers, and a power-down leaves only leakage from vdd, with the photodiode held at zero bias. A 6-bit current DAC, searched by on-chip logic through a StrongARM latch, trims the input offset.

```
               Cf1 2 pF   Rf1 25 kOhm            Cf2 6 pF   Rf2 25/9 kOhm
           +------||---------/\/\/\----+     +------||--------/\/\/\-----+
           |                           |     |                           |
 pd (sum) -+--------------- S2 (high) -+- y -+                           |
 Cpd, Idark |  TG1 (low)      TG3 (high) |                               |
           +---o/o---+---------o/o------+                                |
 vref --+---o/o------+ sg --> inn                                        |
        |   TG2 (trim)     mpd_opamp, second slice in the high range --+-+--> out (ADC, 2 pF)
        +--------------> inp                                          |
  mpd_clamp: overload clamp on sum, power-down switches on sum and out +--> mpd_latch inp, inn <-- mpd_midrail (vref, on in trim)
 ibias --> mpd_bias --> vbp                                                  |
                  mpd_trim_dac (code, half = trim_en)    q = cmp --> mpd_trim_sar --> code[5:0], trim_en
 high_range, enable, trim_en --> mpd_modes (kit gates) --> every switch   enable --> mpd_trim_sar
 enable --> mpd_delay --> hold, release: sum and S2 let go 1.4 to 1.6 us after the bias, out at once
```

In operation the op-amp's sensing gate sits on the summing node, and the output follows the photocurrent. In the high range (high_range high) Rf2 and Cf2 join the feedback through S2, the op-amp senses y, the far end of S2, and a second output slice sources the larger current. enable low pulls the bias lines to their off rails, shunts the ibias pin and ties sum and out to vss; at enable high the bias and out come up at once and a release delay (mpd_delay) lets go of sum and S2 1.4 to 1.6 us later, so waking with light on holds out and sum near vss. Above full scale a clamp holds sum just below vref so the output stays above its full-scale level up to 1 mA, and a slew boost in the clamp catches a 5 ns step into overload with sum kept well above -0.3 V. For trim the photodiode is isolated, trim_en moves the sensing gate to vref, the loop opens, and the trim logic (rtl/mpd_trim_sar.sv) runs a successive-approximation search of the DAC code with three latch votes a bit (2.4 ms at a 10 kHz clock). The code is then kept in fuses and loaded through fuse_load at every power-up, with no clock edge needed. It survives power-down. A real-number model of the channel (rtl/mpd_channel_rn.sv) serves chip-level runs.

The datasheet is doc/datasheet.rst, with its curves in doc/datasheet/. The design and its derivation are in doc/design.rst, the blocks in doc/blocks_bias_dac.rst and doc/blocks_latch_logic.rst, the benches in doc/benches.rst, the model in doc/model.rst, the logic's flow in doc/flow.rst, the layout in doc/layout.rst, the crossing corners in doc/crossings.rst, and the review in doc/design_review.rst.

## Results

Every figure below is from the `signoff run signoff/mpd_tia.toml` of `.ci/run` on a fresh clone of commit 1f8010c on 2026-12-26 (the run whose time is given under CI time), and from the `signoff run signoff/mpd_core.toml` of the same `.ci/run` for the mpd_core row, at tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives). Where a row takes mismatch samples, the range over the samples is given. The rows from high_gain_typical to sum_leakage are the second range, the power-down and the overload, and the rows from overload_entry to release_delay their transients: a 5 ns step into overload (benches/step.sp) and a wake-up with light (benches/wake_light.sp) in each range, and the release delay on its block bench.

The op-amp core with its trim DAC and the second output slice (mpd_core) is drawn (doc/layout.rst). Both configurations list it with its layout, so the channel's benches simulate its extracted netlist (Magic, capacitance only), while the bias, gates, clamp, mode gates, trim reference, latch and feedback network stay schematic with estimated wire loads. The sensing-gate switch (mpd_tgate) and the trim reference (mpd_midrail) are drawn as the first leaves and signed off on their own (signoff/mpd_tgate.toml, signoff/mpd_midrail.toml, doc/layout.rst), but the channel's runs do not use their layouts yet. The view column says "extracted core" for such runs. signoff's own table labels these rows "on the schematic", while the cells file of every channel bench in the run holds mpd_core as "extracted by Magic". The block benches, the leakage bench and the headroom bench run on schematics, the headroom bench because its device probes need the schematic's device names (doc/benches.rst). The logic rows come from Icarus (RTL, and the routed netlist for the reset test) and from the kit's OpenROAD flow.

| Row | Limit | tt | slow | fast | View | Status |
|---|---|---|---|---|---|---|
| channel_gain_typical (kOhm) | 24.75 to 25.25 | 24.97 |  |  | extracted core | met |
| channel_gain, 2 samples (kOhm) | 22 to 28 | 24.93 to 24.99 | 27.16 to 27.22 | 22.68 to 22.73 | extracted core | met |
| channel_offset, 2 samples (mV) | -0.4 to 0.4 | 0.034 to 0.093 | 0.059 to 0.097 | -0.004 to 0.091 | extracted core | met |
| fuse_offset, 2 samples (mV) | -0.4 to 0.4 | -0.055 to 0.053 | -0.082 to 0.071 | -0.024 to 0.013 | extracted core | met |
| input_noise, Cpd 1.5 / 3 pF (nA rms) | at most 2.5 | 1.46 / 1.53 | 1.21 / 1.27 | 1.70 / 1.78 | extracted core | met |
| input_noise_supply, Cpd 1.5 / 3 pF (nA rms) | at most 2.5 | 1.69 / 1.79 | 1.47 / 1.57 | 1.91 / 2.02 | extracted core | met |
| bandwidth, Cpd 1.5 / 3 pF (MHz) | at least 2 | 3.73 / 3.94 | 2.98 / 3.14 | 4.88 / 5.07 | extracted core | met |
| peaking, Cpd 1.5 / 3 pF (dB) | under 2 | 0 / 0 | 0 / 0 | 0 / 0 | extracted core | met |
| phase_margin, Cpd 1.5 / 3 pF (deg) | at least 55 | 78.1 / 73.0 | 89.2 / 84.0 | 67.4 / 62.4 | extracted core | met |
| model_bandwidth (%) | at most 10 | 0.25 | 1.10 | 1.06 | model against extracted core | met |
| offset_trimmed, 30 samples (mV) | -0.4 to 0.4 | -0.125 to 0.103 | -0.096 to 0.096 | -0.133 to 0.143 | extracted core | met |
| offset_trimmed_mean, 30 samples (mV) | -0.03 to 0.03 | -0.006 | -0.024 | +0.018 | extracted core | met |
| trim_range, 30 samples (mV) | at least 0 | 6.69 to 7.57 | 5.23 to 6.20 | 7.79 to 8.97 | extracted core | met |
| offset_untrimmed, 30 samples (mV) | reported | -0.14 to 1.05 | -0.04 to 1.14 | 0.27 to 1.45 | extracted core | reported |
| offset_drift, 30 samples (mV) | at most 1 (stretch) | 0.05 to 0.32 |  |  | extracted core | met |
| nonlinearity (% FS) | at most 0.2 | 0.0015 | 0.0011 | 0.0023 | extracted core | met |
| output_swing (V) | at least 0.9 | 1.18 | 1.07 | 1.25 | extracted core | met |
| supply_current (mA) | at most 0.62 | 0.282 |  |  | extracted core | met |
| high_gain_typical (kOhm) | 2.475 to 2.525 | 2.492 |  |  | extracted core | met |
| high_gain (kOhm) | 2.2 to 2.8 | 2.492 | 2.713 | 2.265 | extracted core | met |
| range_ratio (%) | -0.5 to 0.5 | -0.19 | -0.25 | -0.29 | extracted core | met |
| high_nonlinearity (% FS) | at most 0.2 | 0.0013 | 0.0031 | 0.0425 | extracted core | met |
| high_output_swing (V) | at least 0.9 | 1.12 | 1.03 | 0.98 | extracted core | met |
| high_bandwidth, Cpd 1.5 / 3 pF (MHz) | at least 2 | 7.89 / 8.10 | 6.46 / 6.61 | 10.08 / 10.31 | extracted core | met |
| high_peaking, Cpd 1.5 / 3 pF (dB) | under 2 | 0 / 0 | 0 / 0 | 0 / 0 | extracted core | met |
| high_phase_margin, Cpd 1.5 / 3 pF (deg) | at least 55 | 85.1 / 81.6 | 91.3 / 89.4 | 75.1 / 71.0 | extracted core | met |
| high_input_noise, Cpd 1.5 / 3 pF (nA rms) | at most 12 | 8.05 / 8.08 | 6.34 / 6.37 | 9.88 / 9.91 | extracted core | met |
| high_offset_trimmed, 30 samples (mV) | -0.4 to 0.4 | -0.132 to 0.105 | -0.095 to 0.101 | -0.121 to 0.152 | extracted core | met |
| high_supply_current (mA) | at most 0.62 | 0.603 |  |  | extracted core | met |
| range_settle (us) | at most 10 | 0.28 | 0.30 | 0.32 | extracted core | met |
| powerdown_current (uA) | at most 1 | 0.049 |  |  | extracted core | met |
| wake_time (us) | at most 20 | 1.92 | 2.03 | 1.89 | extracted core | met |
| powerdown_clamp (mV) | at most 50 | 28.1 | 31.5 | 29.0 | extracted core | met |
| overload_output (mV over full scale) | at least 0 | 5.0 | 5.4 | 4.5 | extracted core | met |
| overload_recovery (us) | at most 20 | 0.54 | 0.52 | 0.61 | extracted core | met |
| sum_leakage (nA) | at most 5 |  |  | 2.26 | schematic blocks | met |
| overload_entry, both ranges, Cpd 1.5 and 3 pF (ns) | at most 20 | 4.66 to 8.81 | 5.05 to 12.09 | 4.61 to 8.12 | extracted core | met |
| overload_entry_sum, lowest of 4 (V) | at least -0.3 | -0.156 | -0.138 | -0.163 | extracted core | met |
| clamp_overshoot, highest of 4 (%) | at most 20 | 4.6 | 2.2 | 9.5 | extracted core | met |
| overload_margin, worse range (mV) | at least 50 | 69.8 | 66.2 | 63.1 | extracted core | met |
| wake_output, both ranges, Cpd 1.5 pF (V) | at least -0.1 | -0.031 | -0.039 | -0.022 | extracted core | met |
| wake_sum, both ranges, Cpd 1.5 pF (V) | at least -0.3 | -0.186 | -0.205 | -0.167 | extracted core | met |
| release_delay (us) | 1 to 2 | 1.50 | 1.63 | 1.43 | schematic | met |
| model_bandwidth_high (%) | at most 10 | 1.39 | 3.63 | 1.60 | model against extracted core | met |
| model_noise (%) | at most 10 | 0.81 | 0.82 | 0.84 | model against extracted core | met |
| opamp_gain (dB) | at least 70 | 67.3 | 67.6 | 63.6 | extracted core | out of reach, pending |
| saturation_margin (mV) | at least 30 | -3.8 | -5.4 | -91.6 | schematic | out of reach, pending |
| bias_tail_current (uA) | 31.5 to 38.5 | 34.97 | 34.32 | 35.47 | schematic | met |
| dac_step (nA) | 94 to 115 | 108.2 | 105.3 | 114.5 | schematic | met |
| dac_monotonic (LSB) | at least 0.5 | 1.00 | 1.00 | 1.00 | schematic | met |
| latch_decisions | 0 | 0 | 0 | 0 | schematic | met |
| latch_offset (mV) | -10 to 10 | 0.42 | -0.05 | 0.79 | schematic | met |
| midrail_level (mV) | -2 to 2 | -0.01 | 0.00 | -0.62 | schematic | met |
| midrail_settle (us) | at most 50 | 4.3 | 5.6 | 4.2 | schematic | met |
| tgate_ron (Ohm) | at most 500 | 189 | 304 | 163 | schematic | met |
| logic_bench (failures) | 0 | 0 |  |  | RTL with the model | met |
| logic_reset (outputs) | 0 | 0 |  |  | RTL and routed netlist | met |
| logic_route (violations) | 0 | 0 |  |  | routed | met |
| logic_setup_slack (ns) | at least 0 | 10.57 |  |  | routed, slow and fast | met |
| logic_hold_slack (ns) | at least 0 | 0.098 |  |  | routed, slow and fast | met |
| mpd_core input_noise, Cpd 1.5 / 3 pF (nA rms) | at most 2.5 | 1.46 / 1.53 | 1.21 / 1.27 | 1.70 / 1.78 | extracted core alone (signoff/mpd_core.toml) | met |

The overload clamp's slew boost and the release delay cost little on the rows that the landed modes already met. Against the landed channel (the run before this change, extracted core): sum_leakage 2.26 nA at fast against 1.43 nA, input_noise 1.78 nA against 1.78 nA, phase_margin 62.4 degrees against 62.5 degrees, both at fast with 3 pF, wake_time 2.03 us against 0.63 us at worst (the 1.4 to 1.6 us release delay, by design), and overload_recovery 0.61 us against 0.46 us at worst. offset_trimmed_mean read -0.0302 mV at slow against its -0.03 mV limit once the mismatch draws of every sample changed with the netlist; its cause was a trim reference that divided vdd while the channel rests at vref, so the trim reference is now vref itself and the half-step cell one unit (doc/failures/trim_mean_after_netlist_change.rst).

The low range keeps its figures with the new switches, clamp and slice on its nodes. Against the landed channel (extracted core, before the modes) the worst input noise is 1.78 nA against 1.77 nA, the worst bandwidth 2.98 MHz against 2.96 MHz, and the worst phase margin 62.4 degrees against 63.4 degrees, at fast with 3 pF. The margin lost is the off capacitance of S2 and the clamp on sum.

mpd_core passes the kit's DRC with no error and matches its schematic in LVS, with an area of 26624 um2 (23102 um2 before the second slice). Its own checks of LU.b and the wide-metal spacing (`make rule-checks`) find no violation, on the core and on the two drawn leaves. The trim logic routes with no violation in the kit's stock OpenROAD flow at a 20 ns clock, with a 5 % derate at the slow and fast Liberty corners (doc/flow.rst, doc/logic_routed.png). The six planted faults are caught: the sensing-gate switch's NMOS at the kit's minimum width fails tgate_ron, Cf drawn at twice its area fails bandwidth (and moves the model's bw_mhz with it, doc/model.rst), each bit decided by its last vote instead of the majority fails logic_bench, the Kelvin gate TG3 wired to sum instead of y fails range_ratio, the DAC's bit 3 drawn onto the wrong loads fails LVS, and sum released on enable with the bias instead of after the release delay fails wake_sum (tests/faults/sum_released_with_bias.patch).

The offsets are after trim unless the row says untrimmed, and fuse_offset is taken after a power-up that loads the trim code from the fuse pins with the clock stopped. The trim search now nulls the offset with the open-loop output at vref, where the channel rests, and a one-unit cell, half a code step, centres the truncating search, so the mean of the trimmed offsets lies within 0.025 mV of zero at tt, slow and fast over 30 samples and within 0.013 mV over 100 (doc/failures/trim_mean_after_netlist_change.rst). The op-amp's open-loop gain is below the 70 dB that the trim budget asked for, and its load stack leaves saturation at ff and 85 C. Both rows are recorded as out of reach after three attempts each (doc/failures/opamp_saturation_margin.rst, doc/failures/opamp_open_loop_gain.rst). signoff/pending holds them and one project entry, overload_margin at the ss_hot_low crossing (42.3 mV against 50 mV, doc/crossings.rst), which holds at tt, slow and fast. With 10 nV/rtHz on vref and 100 nV/rtHz on vdd the noise stays at 2.0 nA at worst. doc/noise_vs_density.csv (`make noise-density`, fast, extracted core) gives the noise against each density.

The crossing corners (ff, 85 C, 1.08 V; ss, 85 C, 1.08 V with wcs passives; ss with bcs passives; ff with wcs passives) are run by `make crossings` and `make crossings-modes` outside CI and recorded in doc/crossings.rst, the loop, trim and mode benches with the extracted core, the block and headroom benches on schematics. There every row of the modes and of the mode transients holds except overload_margin, 42.3 mV against 50 mV at ss_hot_low in the high range (in signoff/pending); the release delay spans 1.21 to 1.72 us. From the `make crossings` benches run again with the trim reference at vref, the trimmed offsets lie within 0.154 mV (both ranges) with their means from -0.024 to +0.018 mV, the trim reference within 0.76 mV of vref, the latch's offset within 0.79 mV with no wrong decision, the phase margin is 61.8 degrees at worst, the DAC step lies from 94.4 to 114.5 nA, and saturation_margin and opamp_gain miss as at the fast corner.

The runs of `.ci/run` end as follows. `signoff run signoff/mpd_core.toml` ends with SIGNOFF PASS, and so do the drawn leaves' `signoff run signoff/mpd_tgate.toml` and `signoff run signoff/mpd_midrail.toml`. `signoff run signoff/mpd_tia.toml` ends with SIGNOFF OPEN (not signed off): 56 of its 58 spec items pass, its five planted faults are caught, and the two rows open are opamp_gain and saturation_margin, which signoff/pending lists as out of reach with their best figures. The `--release` runs were not made on this change.

### CI time

`.ci/run` on a fresh clone of this change (commit 1f8010c; the commits after it change only comments and documents), with shared/ beside it, an empty HOME and CI=true, ran under `/usr/bin/time -v` on the 8 cores of this machine in 23 min 27 s of wall time, with 7383 s of user and 91 s of system time, 7473 s or 2 h 5 min of CPU time in all. It ended with exit code 0, SIGNOFF PASS for mpd_core and SIGNOFF OPEN for mpd_tia with opamp_gain and saturation_margin open. Against the 7141 s (1 h 59 min) recorded here for the landed channel on this machine that is 4.6 % more, inside the 10 % allowed; against the 1 h 50 min (6600 s) that the landed channel took on 2 cores it is 13 % more, and this change was not run on 2 cores. Two earlier runs of the mode transients on this machine took 7470 s and 8037 s, so runs of the same benches differ by some 7 % here. The trim and drift decks now leave out the first Newton run of each operating point, which takes about a quarter off their 120 runs at tt, while the trim latch, slower with its inputs at vref, and the model bench's longer latch staircase add some back. The seven channel transients take about 3.5 minutes of CPU each at a 200 ns largest step; 500 ns and 1 us were tried and stopped at clock edges (doc/benches.rst). Spread over 2 cores that CPU time comes to about 62 minutes, inside the 2 hours that CI allows. The two drawn leaves came after that run. `.ci/run` on a fresh clone of commit 5217782, which adds them, and whose later commits change only documents, also ended with exit code 0, with SIGNOFF PASS for mpd_core, mpd_tgate and mpd_midrail and SIGNOFF OPEN for mpd_tia (56 of 58, the same two rows open); it took 29 min 14 s and 9235 s of CPU, but other simulations shared the machine for most of it, so those times are not CI's own. A last run on a fresh clone of commit 1e476f5, the same code, with the machine otherwise idle, ended the same way with exit code 0 in 25 min 49 s of wall time and 8119 s of CPU (8022 s user, 97 s system), 13.7 % over the landed 7141 s; the two leaf configurations and the tests of the leaf scripts take part of the growth over the 7473 s above, and runs here differ by some 7 %. The datasheet corrections of commit a75c20a change only documents, and the commits after them make the core's layout script stop with exit status 1 and its message, with the GDS unchanged. `.ci/run` on a fresh clone of commit 91fe9bf, which holds both, with shared/ beside it and an empty HOME, ran under `/usr/bin/time -v` with the machine otherwise idle and ended with exit code 0 in 24 min 4 s of wall time and 7609 s of CPU (7488 s user, 120 s system), with SIGNOFF PASS for mpd_core, mpd_tgate and mpd_midrail and SIGNOFF OPEN for mpd_tia (56 of 58, the same two rows open, 5 of 5 faults caught).

## Use

The tools the project needs are on the machine's PATH: ngspice 45 with its d_cosim code model and the Icarus bridge (ivlng), Icarus Verilog 13, KLayout with its Python module, OpenROAD and Yosys with the OpenROAD flow scripts in `$FLOW_HOME` (`/opt/orfs/flow`, platform ihp-sg13g2), GNU make, Python 3 with numpy, pytest, klayout and matplotlib, the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`), and `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off.

The main job, a whole trim search and a full-scale step of the channel at the typical corner:

    make channel

The drawn core and leaves, the core's picture and the own rule checks:

    make layout
    make layout-png
    make rule-checks

The trim logic through the kit's OpenROAD flow, and its picture:

    make flow
    make logic-png

The tests (the logic's Icarus test, the Python tests of the bench scripts and of the model, the noise units and the rule checks, and the rule checks on the drawn core):

    make test

`make signoff` runs every check of both configurations, and `.ci/run` builds everything, runs the tests and the sign-off, and prints signoff/pending. Longer records run outside CI, and their results are committed:

| target | record |
|---|---|
| `make crossings` | doc/crossings.rst |
| `make crossings-modes` | doc/crossings.rst, the short benches of the second range, power-down and overload, and of the mode transients |
| `make channel-robustness` | doc/benches.rst, the channel bench on two samples of three more seeds at tt and from five start times in one clock period at slow (CHANNEL_ROBUSTNESS_JOBS sets the parallel runs) |
| `make noise-density` | doc/noise_vs_density.csv, last run before the modes were added |
| `make trim-statistics` | doc/trim_statistics.csv, the trim on the model over 1000 offsets a corner |
| `make model-speed` | doc/model_speed.txt, the model's speed against the transistors, last run before the modes were added (doc/model.rst) |
| `make datasheet-curves` | doc/datasheet/, the datasheet's curves and their data (CURVE_JOBS sets the parallel runs) |

## Layout of the tree

| path | content |
|---|---|
| circuits/ | one block a file, hand-written SPICE, except mpd_trim_dac.sp, which scripts/gen_trim_dac.py writes |
| rtl/ | mpd_trim_sar.sv, the trim logic, and mpd_channel_rn.sv, the channel's real-number model |
| benches/ | ngspice decks, the command benches (trim.py, fuse.py, model.py, logic.sh, flow.py) and their SystemVerilog testbenches |
| flow/ | the trim logic's configuration, constraints and hooks for the kit's OpenROAD flow |
| layout/ | mpd_core.py, the klayout.db script of the drawn core, and rule_checks.py, the own checks of LU.b and the wide-metal spacing |
| signoff/ | the configurations of the channel (mpd_tia) and of the drawn core (mpd_core), their locked limits and the pending list |
| crossings/, curves/ | the configurations of the crossing corners and of the datasheet's curves, kept outside signoff/ so that CI does not run them |
| scripts/ | the DAC's netlist writer, the noise-density record and the datasheet's curves |
| tests/ | Icarus and pytest tests; tests/cases holds their inputs, tests/faults the planted faults |
| doc/ | the datasheet, design notes, the review table and the notes on design failures (doc/failures) |
