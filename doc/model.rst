Real-number model
=================

rtl/mpd_channel_rn.sv models the channel for chip-level runs in Icarus
(``iverilog -g2012``). It has the channel's pins, with the photocurrent, vref
and out as ``real``, and reads its parameters from a file that the model bench
writes at each corner. The model runs at a fixed step with the trapezoidal
rule.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - ipd
     - real, in
     - photocurrent drawn from the summing node (A)
   * - vref
     - real, in
     - reference (V)
   * - clk
     - logic, in
     - the latch clock pin
   * - trim_en
     - logic, in
     - high for a search: the loop opens, the low range is forced and the
       half-step cell is on
   * - code[5:0]
     - logic, in
     - trim DAC code
   * - out
     - real, out
     - output (V)
   * - cmp
     - logic, out
     - latch decision
   * - high_range
     - logic, in
     - high for the 2.5 kOhm range, ignored while trim_en is high
   * - enable
     - logic, in
     - low for power-down; left open, the channel runs

Equations
---------

The op-amp is

    A(s) = a0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2))

with wp1 solved inside the model from \|A(j wu)\| = 1, so the file gives a0,
the unity-gain frequency, the second pole and the zero (negative in the right
half-plane). The high range has its own set, taken with the second output
slice on and the range's own load.

The loop has three states: the op-amp's first stage p and its output u, both
in output volts above vref, and the summing node vs. The op-amp sees

    d = m + vref - vs - g u

in operation and d = m - g u in trim, where m is the offset (scaled by
1 + g + 1/a0 so that the closed loop rests at exactly vref + Vos) plus the
voltage noise. With Ct = Cf + Cpd + Cin,

    p' = wp1 (a0 d - p)

    u' = wp2 (p - u) + (wp2 / wz) p'

    vs' = ((vref + u - vs) / Rf + Cf u' - Ipd) / Ct

and out = vref + u. In the linear range this is the closed loop

    Zt = Rf a0 (1 + s/wz) / [(1 + s/wp1)(1 + s/wp2)(1 + s Rf Ct) + a0 (1 + s/wz)(1 + s Rf Cf)]

and the trapezoidal rule gives its bilinear transform.

The offset follows the DAC as drawn. Code 63 raises it and code 0 lowers it:

    Vos = vos0 + lsb (code - 32), plus half_step while trim_en is high

where vos0 is the closed-loop offset V(sum) - V(vref) at code 32. The search
compares the open-loop output with the trim reference (trim_level, vref
through the present mpd_midrail) while the channel rests at vref, so the
input offset's shift with the output level decides where it nulls. The term
g u carries that shift. With k the input per volt of output from vref to the
reference,

    k = vos_trip / (trim_level - vref)   where the two lie 10 mV or more apart
    k = 1/a0                             where they lie closer

    g = k / (1 - k) - 1/a0

so that in trim the output reaches trim_level at exactly Vos = vos_trip, the
transistors' shift from rest to the reference, while a0 stays the
small-signal gain. A linear a0 alone would put the null at
(trim_level - vref)/a0. With the reference at mid-rail, as first drawn, that
was 0.04 mV too high at tt, because the gain rises toward mid-rail
(doc/failures/model_mid_rail_shift.rst). With the reference at vref the two
lie within 1 mV (0.62 mV at fast), vos_trip is a few nanovolts and g is
nearly zero.

The output and the first stage are held between 0 V and the range's top
swing (out_max, or out_max_high in the high range), and the summing node at or
above sum_min, where the overload clamp holds it. A held state has a zero
derivative until its free derivative points back into range. Above full scale
the output therefore stays at the top swing, and when the current falls back
the summing node charges through Rf, the first stage leaves its rail and the
loop settles as in the channel.

The modes act as in the channel:

- trim_en high moves the sensing gate to vref, forces the low range and turns
  the half-step cell on. The first stage then integrates the offset between
  the rails, without a wind-up delay.
- A change of high_range takes the other range's op-amp, Rf, Cf and Cin at
  the next step and keeps the states, so the output settles to the new level
  through the loop.
- enable low sets out and the summing node to 0 V and the first stage to its
  low rail, and holds cmp low. The code lives in the logic and is not touched.
- When enable rises, the channel's release delay (circuits/mpd_delay.sp)
  keeps the summing node at vss and S2 and the second slice off. The model
  does the same for release_us after the rise:

      vs = 0 and vs' = 0, in the low range, while t - t_enable < release_us

  The op-amp senses vss meanwhile, d = m + vref - g u, so p and u run to the
  low range's top swing and out waits at out_max in either range. Then the
  summing node is let go. Below sum_min it steps to sum_min, and the loop
  settles from the rail as it does after an overload, or stays there at 1 mA.
  enable low during the wait resets the states, and the next rise starts the
  wait again. A model that starts with enable high at time zero starts at its
  closed-loop rest, with no wait.
- The bias start-up is not modelled, so out reaches its rail sooner than in
  the channel (below).

The latch evaluates while its clock pin and trim_en are both high (the
channel gates its clock with trim_en) and holds its decision through reset,
so the model sets
cmp = (out > trim_level + latch_offset + latch_noise x N(0,1)) on each rising
edge of clk with trim_en high, and cmp keeps its last decision outside a
search.

The input current noise is white plus 1/f, density^2 = noise_white^2 +
noise_flicker / f. The white part is a seeded Gaussian sequence of
noise_white / sqrt(2 step) rms. The 1/f part is the sum of eight first-order
sections with corners a decade apart from 10 Hz, each of variance
ln(10) noise_flicker, which gives noise_flicker / f within about 1 dB between
the outer corners. The op-amp's white voltage noise, noise_voltage, enters at
its input, so the loop shapes it as en \|1/Rf + j w Ct\| referred to the input.
The sequences are seeded by the SEED parameter. In trim the current noise is
not drawn, because the summing node does not reach the op-amp then, which
keeps a search about as fast as with the previous model.

The step is 1 ns. The bilinear transform maps a frequency f to
tan(pi f step) / (pi step), which is 0.3 % high at 30 MHz, above every
unity-gain frequency found. At the closed-loop bandwidths (3 to 10 MHz) the
error is below 0.04 %. A testbench may set a coarser step for long trim runs
(``dut.step = 200e-9``), because the search only reads settled outputs. Above
20 ns the loop steps by the backward Euler rule instead, which damps poles far
above the step's Nyquist frequency, where the trapezoidal rule would leave
them ringing (doc/failures/model_coarse_step_ringing.rst). Settled levels are
the same for both rules. A search at 200 ns ends on the code that the model's
trip predicts, and the loop settles to within 1 uV of that code's offset
(tests/test_model_trim_search.py).

Parameters
----------

Every name must be in the file once, one ``name value`` a line in SI units
(release_us in microseconds, as its name says), with ``#`` comments. A missing file, a missing or unknown name, a name given
twice, a line that does not parse or a value out of range stops the
simulation with ``$fatal``. Each value is a module-level ``real`` of the same
name, which a testbench may set after time 0 (``dut.vos0 = 1.5e-3;``). The
step's matrices are taken again at the next step whenever one of the values
that they use changes.

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
     - Block simulation in benches/model.py
   * - vdd
     - supply (V)
     - the corner's vdd
   * - a0, f_unity, f_p2, f_z
     - op-amp DC gain, unity-gain frequency, second pole and zero (Hz)
     - the op-amp's gain from its sensing gate to out, -v(out)/(v(sg) - v(vref)),
       in the channel as benches/ac.sp builds it, at each Cpd, so that out
       carries the loop's own load. a0 at 1 Hz, the rest fitted where the gain
       falls from 20 to 1.3
   * - a0_high, f_unity_high, f_p2_high, f_z_high
     - the same in the high range
     - same run with high_range high (the second output slice on)
   * - rf, cf; rf_high, cf_high
     - transimpedance and capacitance of the feedback network as the op-amp
       senses it (Ohm, F)
     - AC of mpd_feedback alone with the sensed node (sum, or y in the high
       range) held: Rf from the transimpedance at 1 kHz, Cf from its inverse at
       1 MHz
   * - cpd
     - photodiode capacitance (F)
     - the bench condition, 1.5 pF or 3 pF
   * - cin, cin_high
     - capacitance of the summing node without Cpd and Cf (F)
     - in the channel at 3 pF with out held at AC ground by 1 F, the admittance
       at pd at 1 MHz, less Cpd and Cf
   * - vos0, lsb
     - closed-loop offset at code 32, offset step of one code (V)
     - operating points of the whole channel at codes 32, 0 and 63 as in
       benches/trim.py, lsb = (offset at 63 - offset at 0) / 63
   * - trim_level
     - latch reference in trim (V)
     - v(mid) of the same channel with trim_en high
   * - half_step
     - offset added by the half-step cell (V)
     - DC sweeps of the input of mpd_core at code 32, loaded as in trim, with
       the cell off and on: the shift of the input that holds out at vref
   * - vos_trip
     - input shift that moves the open-loop output from vref to trim_level (V)
     - the sweep with the cell on
   * - out_max, out_max_high, sum_min
     - top swing in each range, summing node in overload (V)
     - operating points of the channel at 1 mA in each range, v(out), and
       v(pd) in the low range
   * - latch_offset
     - latch trip point above trim_level (V)
     - transient of mpd_latch with a staircase of 0.25 mV steps on inp about
       trim_level, source impedances as in blk_latch. The trip is taken from
       the count of low decisions, because near it the latch may decide
       either way for a step
   * - latch_noise
     - latch input noise (V rms)
     - not extracted, set to 0.5 mV, which is 0.2 uV at the op-amp's input
   * - noise_white, noise_flicker, noise_voltage
     - input current noise (A/rtHz, A^2) and op-amp voltage noise (V/rtHz)
     - ``.noise`` of benches/noise.sp at 3 pF, fitted from 1 kHz to 2 MHz as
       c0 + c1/f + c2 f^2; noise_voltage = sqrt(c2) / (2 pi Ct), and
       noise_voltage / Rf is taken out of the white part
   * - release_us
     - enable rise to the release of the summing node (us)
     - transient of mpd_bias and mpd_delay with enable through a kit buffer
       and the gates that vbp drives, benches/blk_delay.sp's own deck: the
       longer of the delays at a first wake-up and after a 2 us power-down
       (its delay_us)
   * - step
     - fixed time step (s)
     - 1e-9

The high range keeps the low range's noise parameters, so its noise in the
model holds the low range's current noise and the voltage noise through
1/rf_high. It was not compared with ``.noise`` of the high range.

Use in a chip-level run
-----------------------

The model bench writes channel_rn_cpd1p5.params and channel_rn_cpd3p.params in
its run folder. benches/channel_rn_tt.params is the 3 pF file at tt. A
testbench gives the file name as a literal or a macro, because Icarus 13 can't
pass a string parameter on to an instance
(doc/failures/icarus_string_parameter.rst):

.. code-block:: systemverilog

    mpd_channel_rn #(.PARAMS(`PARAM_FILE), .SEED(1)) channel (
        .ipd(ipd), .vref(vref), .clk(clk), .trim_en(trim_en), .code(code),
        .out(out), .cmp(cmp), .high_range(high_range), .enable(enable));

The trim logic (rtl/mpd_trim_sar.sv) takes the inverse of the latch clock,
so that it samples cmp half a period after the latch decides, as in
benches/channel.sp. benches/model_trim.sv is such a testbench.

A testbench that predicts the code of a search can call the model's
``trip_offset()``. It returns the closed-loop offset at which the settled
output in trim meets the latch's trip, (trim_level + latch_offset - vref)
vos_trip / (trim_level - vref) - half_step, and a search ends on the highest
code whose closed-loop offset lies below it.

Bench
-----

The command bench ``model`` (benches/model.py, cells mpd_core, mpd_bias,
mpd_tgate, mpd_midrail, mpd_latch, mpd_feedback, mpd_clamp, mpd_modes,
mpd_delay) runs the simulations above in its own run folder through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes a parameter file for each Cpd,
and simulates the model in Icarus (benches/model_step.sv and
benches/model_overload_wake.sv). An error line in a deck's log, or a
missing, garbled or flat result, stops it.

- Bandwidth. A step of 1 uA (10 uA in the high range) with the noise off. The
  model's bandwidth is the first frequency 3 dB below DC of the transform of
  the step response's differences, the definition that benches/ac.sp uses.
  The bench runs benches/ac.sp's own circuit and control at the same corner
  and Cpd and prints ``bw_mhz``, ``transistor_bw_mhz`` and ``bw_error_pct`` at
  the Cpd with the larger error, with bw_error_pct = \|model - transistors\| /
  transistors x 100, the same with ``_high`` for the high range, and each
  Cpd's figures (``bw_cpd1p5_mhz``, ``bw_high_cpd3p_mhz`` and so on).
- Noise. A run of 2.6 ms at zero light with the noise on, at a 20 ns step, and
  a 1 uA step at the same step. ``noise_na`` is the output's density (Welch,
  Hann windows of 1.31 ms, half overlap) over \|Zt\|^2 from the step,
  integrated from 1 kHz to 2 MHz. ``transistor_noise_na`` is in_rms_na of
  benches/noise.sp's own control block, run up to that figure at 3 pF, and
  ``noise_error_pct`` their difference as above. The step's warping, 0.5 % at
  2 MHz, cancels, because the same step gives \|Zt\|.
- Overload. Full scale, 1 mA for 20 us, then full scale again, in each range.
  ``overload_out_v`` is the model's output over the last 2 us at 1 mA,
  ``transistor_overload_out_v`` the channel's output at 1 mA, and
  ``overload_recovery_us`` the time from the fall to full scale until out
  stays within 1 mV of its final value, each with ``_high`` for the high range.
- Overload entry and wake-ups. benches/model_overload_wake.sv drives the
  model with the 1.5 pF file as benches/step.sp and wake_light.sp drive the
  channel, with the noise off, and adds a wake-up in which enable falls 0.6 us
  into the wait and rises again 0.3 us later. step_post.py and wake_post.py
  measure the records as they measure the channel's. The bench prints
  ``entry_ns``, ``entry_out_low_v``, ``entry_full_scale_v`` and
  ``entry_sum_v`` for the step from full scale to 1 mA, and
  ``wake_out_low_NAME_v`` and ``wake_sum_low_NAME_v`` for each wake-up
  (dark, full, overload) with their worst. For each wake-up it also prints
  ``wait_NAME_us``, ``held_NAME_v``, ``rail_NAME_ns`` and
  ``after_low_NAME_v``, defined in the table below, all with ``_high`` for
  the high range. ``python3 benches/model.py --wake FILE`` prints the same
  wake-up figures for the wake_wave.txt of a wake_light run.
- The parameters: ``opamp_a0``, ``opamp_f_unity``, ``opamp_f_p2``,
  ``opamp_f_z`` (3 pF), ``rf_kohm``, ``cf_pf``, ``cin_pf``, the same with
  ``_high``, ``vos0_mv``, ``lsb_mv``, ``half_step_mv``, ``trim_level_v``,
  ``vos_trip_mv``, ``latch_offset_mv``, ``noise_white_pa``,
  ``noise_voltage_nv``, ``sum_min_v`` and ``release_us``.

Rows model_bandwidth (bw_error_pct), model_bandwidth_high (bw_error_high_pct)
and model_noise (noise_error_pct) hold each at most 10 % at tt, slow and fast.
One corner takes about 80 s on one core.

tests/test_model_bench.py checks the bandwidth against first- and
second-order steps of known corner, the worst of two errors in both orders,
the op-amp fit on known responses with the zero in either half-plane, the
level crossings that bound the fit, the latch trip through a mixed step, the
feedback network on an ideal and a Kelvin network, the open-loop shift and
the half step on known sweeps, the noise fit, the Welch density on white
noise and a tone, the band integral, the input-referred noise of a filtered
white sequence, the recovery time of a known decay, the wait of a known
wake-up (also with sum dipping before it rises), the lowest out after the
release in both orders, and that garbled, missing, short, unsettled or flat
inputs and a sum that never rises fail. tests/test_model_trim_search.py
runs the trim logic on the model at 200 ns. tests/test_model_rn.py runs
tests/model_response.sv on tests/cases/channel_rn_known.params and compares
the step in each range with the analytic one within 0.9 % of its final
value. It checks the sign of the offset in both modes and of the latch's
offset, the null at vos_trip, that the range pin is ignored in trim,
the output and summing node at 1 mA in each range and the recovery, the
power-down and the wake-up, and that a missing, garbled, incomplete, unknown
or out-of-range parameter file stops the run, a file without release_us
included. On benches/model_overload_wake.sv with release_us at 1.5 us it
checks that the summing node stays at exactly vss for 1.5 us (within 1.5 ns)
after each rise and is then let go, that out sits at out_max, not
out_max_high, during the wait in either range, that the loop settles after
the release, that enable low during the wait starts it again from the next
rise, and that after the step from full scale to 1 mA out never falls below
its full-scale level in either range. With benches/channel_rn_tt.params, whose
op-amp has a zero in the right half-plane, the dip must stay under 0.5 mV.

Results
-------

``signoff sim signoff/mpd_tia.toml model --corner C``, one corner at a time,
on the working tree with the overload clamp's slew boost and the release
delay in, the trim reference at vdd/4 and the half-step cell of 0.56 of a
unit. These results were not run again after the trim reference became vref
and the half-step cell one unit; the parameter file benches/channel_rn_tt.params
was (``signoff sim signoff/mpd_tia.toml model --corner tt``). With it the
model's output toggled 3.9 mV below its top swing in the high range's
overload, which the held states' rounding caused and which is mended
(doc/failures/model_held_state_rounding.rst). mpd_core is extracted by Magic and the other cells are on their
schematics. signoff's line says "on the schematic" for these runs, while the
run's cells.spice holds mpd_core "extracted by Magic". Every figure marked
"model" comes from a simulation of the model in Icarus.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - bw_cpd1p5_mhz (model) / transistor_bw_cpd1p5_mhz
     - 3.727 / 3.733
     - 2.957 / 2.980
     - 4.838 / 4.882
   * - bw_cpd3p_mhz (model) / transistor_bw_cpd3p_mhz
     - 3.934 / 3.943
     - 3.102 / 3.136
     - 5.014 / 5.065
   * - bw_error_pct (row model_bandwidth, at most 10)
     - 0.220
     - 1.076
     - 1.017
   * - bw_high_cpd1p5_mhz (model) / transistor_bw_high_cpd1p5_mhz
     - 7.778 / 7.888
     - 6.234 / 6.464
     - 9.914 / 10.075
   * - bw_high_cpd3p_mhz (model) / transistor_bw_high_cpd3p_mhz
     - 8.003 / 8.102
     - 6.369 / 6.608
     - 10.203 / 10.313
   * - bw_error_high_pct (row model_bandwidth_high, at most 10)
     - 1.392
     - 3.630
     - 1.599
   * - noise_na (model) / transistor_noise_na
     - 1.519 / 1.532
     - 1.261 / 1.272
     - 1.765 / 1.780
   * - noise_error_pct (row model_noise, at most 10)
     - 0.814
     - 0.822
     - 0.838
   * - overload_out_v (model) / transistor_overload_out_v
     - 1.1857 / 1.1857
     - 1.0696 / 1.0696
     - 1.2991 / 1.2991
   * - overload_out_high_v (model) / transistor_overload_out_high_v
     - 1.1174 / 1.1174
     - 1.0265 / 1.0265
     - 1.1706 / 1.1706
   * - overload_recovery_us / overload_recovery_high_us (model)
     - 0.29 / 0.10
     - 0.29 / 0.13
     - 0.26 / 0.11
   * - opamp_a0 / opamp_a0_high
     - 1935 / 1301
     - 2060 / 1435
     - 1250 / 825
   * - opamp_f_unity / opamp_f_unity_high (MHz)
     - 21.4 / 20.3
     - 28.4 / 26.1
     - 17.9 / 17.9
   * - rf_kohm / rf_high_kohm
     - 24.98 / 2.494
     - 27.21 / 2.715
     - 22.73 / 2.270
   * - cf_pf / cf_high_pf
     - 1.950 / 7.841
     - 2.144 / 8.640
     - 1.756 / 7.060
   * - cin_pf / cin_high_pf
     - 1.124 / 1.114
     - 1.150 / 1.000
     - 1.105 / 1.124
   * - vos0_mv / lsb_mv
     - 0.593 / 0.2415
     - 0.683 / 0.1990
     - 0.987 / 0.2873
   * - trim_level_v / vos_trip_mv / half_step_mv
     - 0.300 / 0.0394 / -0.0605
     - 0.270 / 0.0277 / -0.0498
     - 0.330 / 0.0744 / -0.0726
   * - latch_offset_mv
     - 1.375
     - 0.125
     - 2.375
   * - noise_white_pa / noise_voltage_nv
     - 0.816 / 11.5
     - 0.689 / 9.44
     - 0.935 / 13.3
   * - sum_min_v
     - 0.130
     - 0.137
     - 0.125
   * - release_us
     - 1.504
     - 1.627
     - 1.426

The op-amp's a0 is its gain in the loop, where out carries Rf to a virtual
ground, so it lies below the open-loop figure of the loop bench, and further
below in the high range. The model's DC transimpedance then matches the
channel's (2.4916 kOhm at tt in the high range in both).

Bandwidth
~~~~~~~~~

The model is slower than the transistors at every point, by up to 1.1 % in
the low range and 3.6 % in the high range, at slow. The remaining error is
the lumped summing node: the high range senses y behind S2 while the
photodiode sits on sum, and the op-amp's input admittance has a small
negative real part in the loop (about -6.5 uS at tt), which the model's
capacitance leaves out. With the op-amp taken from an open-loop copy the
high range was 5 to 9 % slow (doc/failures/model_high_range_opamp.rst).

Noise
~~~~~

Before this run the model's noise integrated to 1.35 nA at tt and 3 pF
against 1.53 nA from ``.noise``, 12 % low, because the fit left out the rise
of the input noise above 300 kHz (doc/failures/model_noise_rise.rst). With
the op-amp's voltage noise in the model it is now within 0.9 % at every
corner. The model's figure carries its own statistical spread. Its seed is
fixed, and a 2.6 ms run averages 3 segments over about 2600 bins, so its
spread is near 1 %.

Overload
~~~~~~~~

At 1 mA the model's output is the channel's own output at 1 mA, by
construction, and the model holds it there for every current above full
scale. Before the change the model read 2.697 V at 100 uA and 25.17 V at 1 mA
(doc/failures/model_output_rail.rst). After 1 mA the model recovers to
within 1 mV of full scale through its loop.

.. list-table:: Recovery from 1 mA to full scale (us), low / high range
   :header-rows: 1

   * - Run
     - tt
     - slow
     - fast
   * - model bench, overload_recovery_us (model)
     - 0.29 / 0.10
     - 0.29 / 0.13
     - 0.26 / 0.11
   * - overload bench of the ``.ci/run`` of this tree (transistors)
     - 0.54 / 0.42
     - 0.52 / 0.44
     - 0.61 / 0.44

The model leaves out the overload clamp's own amplifier, whose release adds
to the transistors' time, so it recovers up to four times faster in the high
range. Both lie far inside the overload_recovery row's 20 us.

Range change and wake-up
~~~~~~~~~~~~~~~~~~~~~~~~

These were compared once, at tt, before the release delay. A range change at
28 uA settles to within 1 mV in 0.09 us into the high range and 0.28 us back
on the model (tt parameter file of the runs above), against 0.17 and 0.28 us
on the range bench (``signoff sim signoff/mpd_tia.toml range wake --corner tt
--schematic``).

Overload entry and wake-up with light
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's figures are from ``signoff sim signoff/mpd_tia.toml model
--corner tt`` (model, 1.5 pF parameter file), the transistors' from
``signoff sim signoff/mpd_tia.toml step wake_light --corner tt`` (extracted
core, other blocks schematic, 1.5 pF), on the same tree. The transistors'
wait, rail and after-release figures were read from each run's wake_wave.txt
by ``python3 benches/model.py --wake``. Each cell gives the low / high range.

.. list-table:: Step from full scale to 1 mA with a 5 ns edge, tt, 1.5 pF
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
   * - time below full scale less 1 mV (ns)
     - 0 / 0
     - 4.66 / 8.54
   * - lowest out (V)
     - 0.8995 / 0.8982 (full scale 0.8986 / 0.8973)
     - 0.805 / 0.744
   * - lowest sum (V)
     - 0.130 / 0.130
     - -0.156 / -0.101

.. list-table:: Wake-ups with light, tt, 1.5 pF
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
   * - wait from enable to the release of sum (us), each wake-up
     - 1.508
     - 1.510 to 1.515
   * - out during the wait (V)
     - 1.186
     - 1.182 to 1.184
   * - enable to out within 10 mV of that level (ns)
     - 47.5
     - 215 to 223
   * - lowest out after the release, dark (V)
     - 0.2006 / 0.2006
     - 0.099 / 0.139
   * - lowest out after the release, full scale (V)
     - 0.8996 / 0.8983
     - 0.889 / 0.860
   * - lowest out after the release, 1 mA (V)
     - 1.1857 / 1.1174
     - 1.166 / 0.588
   * - lowest out and sum from enable (V)
     - 0 and 0
     - -0.031 and -0.186 / -0.032 and -0.185

The model holds the release delay of the transistors to within 8 ns and waits
at the same level. It never goes below full scale on a step into overload,
where the transistors fold back for 5 to 9 ns while the clamp takes over
(doc/design.rst, "Entry into overload"): the model has no clamp dynamics and
holds sum at sum_min at once. So a chip-level run on the model sees no
fold-back that the transistors do not have, but it does not see the short
one that they have. The same holds at the release: the transistors' sum
swings when the hold switch opens, so out undershoots by 0.1 V in the dark,
and in the high range at 1 mA it passes through 0.59 V for about 70 ns
before it rises to its overload level, which the model leaves out. The
model reaches its waiting level in 47.5 ns against about 220 ns, because
the bias start-up is not modelled. In the dark and at full scale the
transistors come within 10 mV of the model's level about 0.25 us after the
release; at 1 mA in the high range out is still 20 mV below its overload
level 0.3 us after the release and reaches it 0.7 us after.

Trim statistics
---------------

``make trim-statistics`` runs the model bench at tt, slow and fast for its
3 pF parameter file, then benches/model_trim.sv in Icarus. There the trim logic
(rtl/mpd_trim_sar.sv, with fuse_load held low) searches the code on the model
for 1000 offsets a corner, at a model step of 200 ns and a 10 kHz clock. The
untrimmed offsets are drawn with fixed seeds from a normal distribution with
the corner's own vos0 as its mean and the standard deviation of
offset_untrimmed over the corner's 30 mismatch samples of the trim bench
(``signoff sim signoff/mpd_tia.toml trim --corner C --samples 30``, extracted
core, same tree): 0.271 mV at tt, 0.271 mV at slow and 0.265 mV at fast. The
trimmed offset is read in closed loop with the noise off, as the trim bench's
operating point reads it. Every line is in doc/trim_statistics.csv.

.. list-table:: Trim on the model, 1000 offsets a corner, against the trim bench's 30 samples
   :header-rows: 1

   * - Corner
     - Untrimmed, model (mV)
     - Trimmed, model (mV)
     - Mean, model (mV)
     - Sigma, model (mV)
     - Code, model
     - Trimmed, transistors (mV)
     - Mean, transistors (mV)
   * - tt
     - -0.16 to 1.58
     - -0.121 to 0.122
     - -0.002
     - 0.068
     - 25 to 33
     - -0.125 to 0.103
     - -0.006
   * - slow
     - -0.12 to 1.46
     - -0.100 to 0.099
     - -0.001
     - 0.058
     - 25 to 33
     - -0.096 to 0.096
     - -0.024
   * - fast
     - 0.17 to 2.05
     - -0.145 to 0.144
     - 0.004
     - 0.084
     - 25 to 31
     - -0.133 to 0.143
     - 0.018

.. list-table:: Histogram of the model's trimmed offset, 0.05 mV bins
   :header-rows: 1

   * - Bin (mV)
     - tt
     - slow
     - fast
   * - -0.15 to -0.10
     - 77
     - 1
     - 140
   * - -0.10 to -0.05
     - 210
     - 260
     - 172
   * - -0.05 to 0
     - 233
     - 232
     - 178
   * - 0 to 0.05
     - 196
     - 257
     - 168
   * - 0.05 to 0.10
     - 211
     - 250
     - 173
   * - 0.10 to 0.15
     - 73
     - 0
     - 169

The model's window is one step wide, from trip_offset less a step to
trip_offset. These figures are with the trim reference at vref and the
half-step cell of one unit (``make trim-statistics``, 7.4 min of wall time on
3 cores; the transistors' columns from ``signoff sim signoff/mpd_tia.toml trim
--corner tt,slow,fast --samples 30``, extracted core, same tree). The model's
mean lies within 0.004 mV of zero at every corner, and within 0.023 mV of the
transistors' 30-sample mean, whose own spread over draws is 0.010 to 0.015
mV. The transistors' 30 samples fall within the model's range of trimmed
offsets at slow and fast; at tt the lowest, -0.125 mV, lies 4 uV below the
model's lowest. The model holds each sample's step and gain at their nominal
values, while the transistors' samples spread them.

Before the change the model's mean at tt was -0.069 mV against the
transistors' -0.114 mV, with the reference at mid-rail and the first
half-step cell (doc/failures/model_mid_rail_shift.rst). To check the fix on
that channel, the present model was run with the earlier channel's figures
at tt (a0 2310, vos0 0.593 mV, lsb 0.2415 mV, half_step 0.1204 mV and
vos_trip 0.1346 mV to vdd/2, from an open-loop sweep of that core): 1000
searches give -0.226 to +0.016 mV, mean -0.108 mV, against the datasheet's
30 samples of -0.236 to 0.000 mV, mean -0.114 mV.

Speed
-----

``make model-speed`` timed the model before the three-state loop and the
voltage noise (doc/model_speed.txt), and was not run again. A step of the
present model takes about 16 us in Icarus with the noise off
(tests/model_response.sv). With the noise on and a 10 ns step at tt it takes
61 us in closed loop and 24 us in trim, against 66 us and 17 us for the
previous model (2 ms runs, one core). A chip-level run that needs only
settled levels should set a coarse step.

Not run
-------

- The high range's noise in the model was not compared with ``.noise``.
- The range change and wake-up were compared at tt only, against the
  schematic core.
- The latch noise is set, not extracted.
- model_bandwidth_high and model_noise ran only in the three runs above, not
  in a full run of the configuration.
