# Monitor-photodiode transimpedance channel

A trimmed, low-noise transimpedance channel for the monitor photodiode of a laser driver, in IHP SG13G2 (sg13_lv MOS, rppd, cap_cmim) at 1.2 V. It turns 0 to 28 uA of photocurrent into 0.2 V + 25 kOhm x Ipd for the chip's monitor ADC (2 pF), with an integrated input noise under 2.5 nA rms from 1 kHz to 2 MHz. A second range takes 0 to 280 uA at 2.5 kOhm for high-power lasers, and a power-down stops every current with the photodiode held at zero bias. A 6-bit current DAC, searched by on-chip logic through a StrongARM latch, trims the input offset.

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
  mpd_clamp: overload clamp on sum, power-down switches on sum and out +--> mpd_latch inp, inn <-- mpd_midrail (vdd/4, on in trim)
 ibias --> mpd_bias --> vbp                                                  |
                  mpd_trim_dac (code, half = trim_en)    q = cmp --> mpd_trim_sar --> code[5:0], trim_en
 high_range, enable, trim_en --> mpd_modes (kit gates) --> every switch   enable --> mpd_trim_sar
 enable --> mpd_delay --> hold, release: sum and S2 let go 1.4 to 1.6 us after the bias, out at once
```

In operation the op-amp's sensing gate sits on the summing node, and the output follows the photocurrent. In the high range (high_range high) Rf2 and Cf2 join the feedback through S2, the op-amp senses y, the far end of S2, and a second output slice sources the larger current. enable low pulls the bias lines to their off rails, shunts the ibias pin and ties sum and out to vss; at enable high the bias and out come up at once and a release delay (mpd_delay) lets go of sum and S2 1.4 to 1.6 us later, so waking with light on holds out and sum near vss. Above full scale a clamp holds sum just below vref so the output stays above its full-scale level up to 1 mA, and a slew boost in the clamp catches a 5 ns step into overload with sum kept well above -0.3 V. For trim the photodiode is isolated, trim_en moves the sensing gate to vref, the loop opens, and the trim logic (rtl/mpd_trim_sar.sv) runs a successive-approximation search of the DAC code with three latch votes a bit (2.4 ms at a 10 kHz clock). The code is then kept in fuses and loaded through fuse_load at every power-up, with no clock edge needed. It survives power-down. A real-number model of the channel (rtl/mpd_channel_rn.sv) serves chip-level runs.

The datasheet is doc/datasheet.rst, with its curves in doc/datasheet/. The design and its derivation are in doc/design.rst, the blocks in doc/blocks_bias_dac.rst and doc/blocks_latch_logic.rst, the benches in doc/benches.rst, the model in doc/model.rst, the logic's flow in doc/flow.rst, the layout in doc/layout.rst, the crossing corners in doc/crossings.rst, and the review in doc/design_review.rst.

## Results

Every figure below is from the `signoff run signoff/mpd_tia.toml` of `.ci/run` on a fresh clone of this tree on 2026-12-25 (the run whose time is given under CI time), and from the `signoff run signoff/mpd_core.toml` of the same `.ci/run` for the mpd_core row, at tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives). Where a row takes mismatch samples, the range over the samples is given. The rows from high_gain_typical to sum_leakage are the second range, the power-down and the overload, and the rows from overload_entry to release_delay their transients: a 5 ns step into overload (benches/step.sp) and a wake-up with light (benches/wake_light.sp) in each range, and the release delay on its block bench.

The op-amp core with its trim DAC and the second output slice (mpd_core) is drawn (doc/layout.rst). Both configurations list it with its layout, so the channel's benches simulate its extracted netlist (Magic, capacitance only), while the bias, gates, clamp, mode gates, trim reference, latch and feedback network, which are not drawn, stay schematic with estimated wire loads. The view column says "extracted core" for such runs. signoff's own table labels these rows "on the schematic", while the cells file of every channel bench in the run holds mpd_core as "extracted by Magic". The block benches, the leakage bench and the headroom bench run on schematics, the headroom bench because its device probes need the schematic's device names (doc/benches.rst). The logic rows come from Icarus (RTL, and the routed netlist for the reset test) and from the kit's OpenROAD flow.

| Row | Limit | tt | slow | fast | View | Status |
|---|---|---|---|---|---|---|
| channel_gain_typical (kOhm) | 24.75 to 25.25 | 24.97 |  |  | extracted core | met |
| channel_gain, 2 samples (kOhm) | 22 to 28 | 24.94 to 24.99 | 27.17 to 27.22 | 22.69 to 22.74 | extracted core | met |
| channel_offset, 2 samples (mV) | -0.4 to 0.4 | -0.086 to 0.082 | -0.106 to 0.062 | 0.021 to 0.088 | extracted core | met |
| fuse_offset, 2 samples (mV) | -0.4 to 0.4 | 0.005 to 0.093 | -0.028 to 0.014 | -0.048 to 0.035 | extracted core | met |
| input_noise, Cpd 1.5 / 3 pF (nA rms) | at most 2.5 | 1.46 / 1.53 | 1.21 / 1.27 | 1.70 / 1.78 | extracted core | met |
| input_noise_supply, Cpd 1.5 / 3 pF (nA rms) | at most 2.5 | 1.68 / 1.79 | 1.46 / 1.57 | 1.91 / 2.02 | extracted core | met |
| bandwidth, Cpd 1.5 / 3 pF (MHz) | at least 2 | 3.73 / 3.94 | 2.98 / 3.13 | 4.88 / 5.07 | extracted core | met |
| peaking, Cpd 1.5 / 3 pF (dB) | under 2 | 0 / 0 | 0 / 0 | 0 / 0 | extracted core | met |
| phase_margin, Cpd 1.5 / 3 pF (deg) | at least 55 | 78.2 / 73.1 | 89.3 / 84.0 | 67.4 / 62.5 | extracted core | met |
| model_bandwidth (%) | at most 10 | 0.19 | 1.05 | 1.01 | model against extracted core | met |
| offset_trimmed, 30 samples (mV) | -0.4 to 0.4 | -0.126 to 0.100 | -0.115 to 0.071 | -0.113 to 0.139 | extracted core | met |
| offset_trimmed_mean, 30 samples (mV) | -0.03 to 0.03 | -0.003 | -0.013 | 0.017 | extracted core | met |
| trim_range, 30 samples (mV) | at least 0 | 6.45 to 7.60 | 4.99 to 6.17 | 7.54 to 8.67 | extracted core | met |
| offset_untrimmed, 30 samples (mV) | reported | 0.03 to 1.21 | 0.09 to 1.32 | 0.48 to 1.58 | extracted core | reported |
| offset_drift, 30 samples (mV) | at most 1 (stretch) | 0.08 to 0.28 |  |  | extracted core | met |
| nonlinearity (% FS) | at most 0.2 | 0.0015 | 0.0011 | 0.0023 | extracted core | met |
| output_swing (V) | at least 0.9 | 1.18 | 1.07 | 1.25 | extracted core | met |
| supply_current (mA) | at most 0.62 | 0.280 |  |  | extracted core | met |
| high_gain_typical (kOhm) | 2.475 to 2.525 | 2.492 |  |  | extracted core | met |
| high_gain (kOhm) | 2.2 to 2.8 | 2.492 | 2.713 | 2.265 | extracted core | met |
| range_ratio (%) | -0.5 to 0.5 | -0.19 | -0.25 | -0.29 | extracted core | met |
| high_nonlinearity (% FS) | at most 0.2 | 0.0013 | 0.0031 | 0.0425 | extracted core | met |
| high_output_swing (V) | at least 0.9 | 1.12 | 1.03 | 0.98 | extracted core | met |
| high_bandwidth, Cpd 1.5 / 3 pF (MHz) | at least 2 | 7.89 / 8.10 | 6.46 / 6.60 | 10.08 / 10.32 | extracted core | met |
| high_peaking, Cpd 1.5 / 3 pF (dB) | under 2 | 0 / 0 | 0 / 0 | 0 / 0 | extracted core | met |
| high_phase_margin, Cpd 1.5 / 3 pF (deg) | at least 55 | 85.1 / 81.6 | 91.3 / 89.5 | 75.1 / 71.0 | extracted core | met |
| high_input_noise, Cpd 1.5 / 3 pF (nA rms) | at most 12 | 8.05 / 8.08 | 6.34 / 6.37 | 9.88 / 9.91 | extracted core | met |
| high_offset_trimmed, 30 samples (mV) | -0.4 to 0.4 | -0.132 to 0.102 | -0.112 to 0.073 | -0.115 to 0.141 | extracted core | met |
| high_supply_current (mA) | at most 0.62 | 0.600 |  |  | extracted core | met |
| range_settle (us) | at most 10 | 0.28 | 0.30 | 0.32 | extracted core | met |
| powerdown_current (uA) | at most 1 | 0.010 |  |  | extracted core | met |
| wake_time (us) | at most 20 | 0.45 | 0.63 | 0.45 | extracted core | met |
| powerdown_clamp (mV) | at most 50 | 28.1 | 31.5 | 29.1 | extracted core | met |
| overload_output (mV over full scale) | at least 0 | 5.0 | 5.4 | 4.5 | extracted core | met |
| overload_recovery (us) | at most 20 | 0.42 | 0.35 | 0.46 | extracted core | met |
| sum_leakage (nA) | at most 5 |  |  | 1.43 | schematic blocks | met |
| model_bandwidth_high (%) | at most 10 | 1.40 | 3.61 | 1.60 | model against extracted core | met |
| model_noise (%) | at most 10 | 0.82 | 0.83 | 0.84 | model against extracted core | met |
| opamp_gain (dB) | at least 70 | 67.3 | 67.6 | 63.6 | extracted core | out of reach, pending |
| saturation_margin (mV) | at least 30 | -3.8 | -5.4 | -91.6 | schematic | out of reach, pending |
| bias_tail_current (uA) | 31.5 to 38.5 | 34.97 | 34.32 | 35.47 | schematic | met |
| dac_step (nA) | 94 to 115 | 108.2 | 105.3 | 114.5 | schematic | met |
| dac_monotonic (LSB) | at least 0.5 | 1.00 | 1.00 | 1.00 | schematic | met |
| latch_decisions | 0 | 0 | 0 | 0 | schematic | met |
| latch_offset (mV) | -10 to 10 | 0.98 | 0.25 | 1.71 | schematic | met |
| midrail_level (mV) | -2 to 2 | -0.04 | -0.10 | -0.44 | schematic | met |
| midrail_settle (us) | at most 50 | 3.5 | 4.1 | 3.2 | schematic | met |
| tgate_ron (Ohm) | at most 500 | 189 | 304 | 163 | schematic | met |
| logic_bench (failures) | 0 | 0 |  |  | RTL with the model | met |
| logic_reset (outputs) | 0 | 0 |  |  | RTL and routed netlist | met |
| logic_route (violations) | 0 | 0 |  |  | routed | met |
| logic_setup_slack (ns) | at least 0 | 10.57 |  |  | routed, slow and fast | met |
| logic_hold_slack (ns) | at least 0 | 0.098 |  |  | routed, slow and fast | met |
| mpd_core input_noise, Cpd 1.5 / 3 pF (nA rms) | at most 2.5 | 1.46 / 1.53 | 1.21 / 1.27 | 1.70 / 1.78 | extracted core alone (signoff/mpd_core.toml) | met |

The low range keeps its figures with the new switches, clamp and slice on its nodes. Against the landed channel (extracted core, before the modes) the worst input noise is 1.78 nA against 1.77 nA, the worst bandwidth 2.98 MHz against 2.96 MHz, and the worst phase margin 62.5 degrees against 63.4 degrees, at fast with 3 pF. The margin lost is the off capacitance of S2 and the clamp on sum.

mpd_core passes the kit's DRC with no error and matches its schematic in LVS, with an area of 26624 um2 (23102 um2 before the second slice). Its own checks of LU.b and the wide-metal spacing (`make rule-checks`) find no violation. The trim logic routes with no violation in the kit's stock OpenROAD flow at a 20 ns clock, with a 5 % derate at the slow and fast Liberty corners (doc/flow.rst, doc/logic_routed.png). The six planted faults are caught: the sensing-gate switch's NMOS at the kit's minimum width fails tgate_ron, Cf drawn at twice its area fails bandwidth (and moves the model's bw_mhz with it, doc/model.rst), each bit decided by its last vote instead of the majority fails logic_bench, the Kelvin gate TG3 wired to sum instead of y fails range_ratio, the DAC's bit 3 drawn onto the wrong loads fails LVS, and sum released on enable with the bias instead of after the release delay fails wake_sum (tests/faults/sum_released_with_bias.patch).

The offsets are after trim unless the row says untrimmed, and fuse_offset is taken after a power-up that loads the trim code from the fuse pins with the clock stopped. The trim search now nulls the offset with the open-loop output at vdd/4, near the 0.2 V rest level, and a half-unit cell centres the residual, so the mean of the trimmed offsets lies within 0.02 mV of zero at every corner (doc/failures/trim_residual_centring.rst). The op-amp's open-loop gain is below the 70 dB that the trim budget asked for, and its load stack leaves saturation at ff and 85 C. Both rows are recorded as out of reach after three attempts each (doc/failures/opamp_saturation_margin.rst, doc/failures/opamp_open_loop_gain.rst). signoff/pending holds them and one project entry, overload_margin at the ss_hot_low crossing (42.3 mV against 50 mV, doc/crossings.rst), which holds at tt, slow and fast. With 10 nV/rtHz on vref and 100 nV/rtHz on vdd the noise stays at 2.0 nA at worst. doc/noise_vs_density.csv (`make noise-density`, fast, extracted core) gives the noise against each density.

The crossing corners (ff, 85 C, 1.08 V; ss, 85 C, 1.08 V with wcs passives; ss with bcs passives; ff with wcs passives) are run by `make crossings` and `make crossings-modes` outside CI and recorded in doc/crossings.rst, the loop, trim and mode benches with the extracted core, the block and headroom benches on schematics. There every row of the modes holds, the trimmed offsets lie within 0.17 mV with their means within 0.025 mV, the phase margin is 61.8 degrees at worst, the DAC step lies from 94.4 to 114.5 nA, and saturation_margin and opamp_gain miss as at the fast corner.

The release runs end as follows. `signoff run signoff/mpd_core.toml --release` ends with SIGNOFF PASS. `signoff run signoff/mpd_tia.toml --release` ends with SIGNOFF OPEN (not signed off): 49 of its 51 rows pass, its four planted faults are caught, and the two rows open are opamp_gain and saturation_margin, which signoff/pending lists as out of reach with their best figures. The plain `signoff run`, which `.ci/run` calls, gives the same verdicts.

### CI time

`.ci/run` on a fresh clone of this change, with shared/ beside it, an empty HOME and CI=true, ran under `/usr/bin/time -v` on the 8 cores of this machine in 17 min 8 s of wall time, with 7050 s of user and 91 s of system time, 1 h 59 min of CPU time in all. It ended with exit code 0, SIGNOFF PASS for mpd_core and SIGNOFF OPEN for mpd_tia with the two out-of-reach rows open. The two configurations run side by side, and the seven channel transients of about 10 minutes each are the longest runs. Spread over 2 cores that CPU time comes to about one hour, inside the 2 hours that CI allows.

## Use

The tools the project needs are on the machine's PATH: ngspice 45 with its d_cosim code model and the Icarus bridge (ivlng), Icarus Verilog 13, KLayout with its Python module, OpenROAD and Yosys with the OpenROAD flow scripts in `$FLOW_HOME` (`/opt/orfs/flow`, platform ihp-sg13g2), GNU make, Python 3 with numpy, pytest, klayout and matplotlib, the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`), and `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off.

The main job, a whole trim search and a full-scale step of the channel at the typical corner:

    make channel

The drawn core, its picture and the own rule checks:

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
