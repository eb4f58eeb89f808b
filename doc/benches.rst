Channel benches
===============

Plain ngspice testbenches hold the channel's small-signal, DC, supply and mode rows. Every one
of them drives the channel as the chip will, with the same front end:

- a photodiode model on the pd pin: the photocurrent source, a dark current of {idark},
  Cpd of {cpd} (3 pF where the row has no ``at``) and a 1 GOhm shunt;
- vref from a {vref} source through 100 Ohm;
- the 10 uA bias sunk into the ibias pin (``iib vdd ibias {ibias}``);
- clk held low by a kit inverter (sg13g2_inv_1), so the trim clock is stopped;
- trim_en low and the code at 100000, each pin driven by a kit buffer (sg13g2_buf_1) from a
  rail-level input;
- high_range and enable through kit buffers, from sources that the control block can alter or
  that step with 5 ns edges through 1 kOhm;
- the ADC's 2 pF on out.

The buffers and the clock inverter have their own supply (vdd_logic) at {vdd}, so the channel's
supply source vsup carries the channel alone plus the bias current. That supply is noiseless in
every bench, so ``in_rms_supply_na`` leaves out noise that a noisy logic supply would couple
through the code and trim_en pins into the DAC's switch gates. The noise, ac, dc and supply
benches instantiate mpd_channel as it is. The loop bench builds the same loop from the same cells
(see below). All five run at zero photocurrent except dc.

Noise (benches/noise.sp)
------------------------

``.noise`` from 1 kHz to 2 MHz at 50 points a decade, output v(out), input the photocurrent
source. Only the dark current flows. We read:

- ``in_rms_na``: ngspice's integrated input-referred noise (inoise_total, A rms over the
  analysis range). The decade sweep ends on its last point below 2 MHz (1.995 MHz), so a
  second sweep of two points from there to 2 MHz adds the rest of the band in power, about
  0.2 % of the total;
- ``spot_1k_pa`` and ``spot_1meg_pa``: the input-referred density at 1 kHz and 1 MHz;
- ``rf_rms_na``: the feedback resistor's own share, from ngspice's per-device summary. The
  resistor's noise is a current at the summing node, so its input-referred share is its own
  current noise, thermal plus any flicker from the dark current.

The same run then repeats ``.noise`` with the reference and the supply made noisy, for
``in_rms_supply_na``. vref and vdd each have a voltage-controlled source in series whose control
is the thermal noise of a lone 1 MOhm resistor, and the control block sets each gain from the
corner's temperature so that the source adds a white density of ``vref_noise_nv`` (10 nV/rtHz)
and ``vdd_noise_nv`` (100 nV/rtHz). Both gains stay at zero for the first run, so ``in_rms_na``
is the channel's own noise. ``vref_share_na`` and ``vdd_share_na`` are the two generators' shares.
tests/test_noise_generators.py runs the deck's own generator lines at -40, 27 and 85 C and checks
that they give the stated density, and that a doubled density is seen. ``make noise-density``
sweeps each density with the other at zero at the fast corner and writes
doc/noise_vs_density.csv.

The units of the integrated figure and the thermal noise of the OSDI rppd model are checked
on a lone resistor by tests/test_noise_units.py: a 25 kOhm rppd and an ideal 10 kOhm resistor
each give sqrt(4kT/R B) at 27 C within 0.2 %. KLU must stay off because it breaks ``.noise``.

AC (benches/ac.sp)
------------------

An AC sweep of the photocurrent source (1 A) from 1 kHz to 200 MHz, so v(out) is the
transimpedance. The low-frequency value is the 1 kHz point.

- ``bw_mhz``: the first falling crossing 3 dB below the low-frequency value;
- ``peaking_db``: the highest point of the sweep above the low-frequency value. It is 0 when the
  response never rises, since the sweep includes its first point.

The crossing is found with ``meas``, which keeps an old value when it fails. The deck therefore
starts the result at -1 and prints ``bw_mhz`` only when the measure has replaced it, so a
response that never falls 3 dB gives no figure and the row fails.

Loop (benches/loop.sp)
----------------------

The loop gain is taken at the op-amp's sensing gate with Tian's probe (Striving for small-signal
stability, IEEE Circuits and Devices Magazine, 2001). The sensing gate is inside mpd_channel, so
the deck builds the loop from mpd_bias, the two mpd_tgate with their sg13g2_inv_1, mpd_core,
mpd_feedback (Rf and Cf), mpd_midrail and mpd_latch, connected exactly as in mpd_channel.sp,
with the same wire loads. tests/test_loop_netlist.py checks that the two instance lists agree
apart from the probe's split of the sensing gate. The probe sits between the summing-node
gate's output (sg_tg) and the op-amp's inn (sg, which also carries the reference gate and the
wire load).

- A 0 V source vprb in series and a current source iprb into sg_tg. The first AC run injects
  voltage (Tv = -V(sg_tg)/V(sg)), the second injects current (Ti is the current into the feedback
  side over the current into the op-amp side). T = (Tv Ti - 1)/(Tv + Ti + 2).
- ``pm_deg`` is 180 degrees plus the unwrapped phase of T at its first falling 0 dB crossing.
  The crossing starts at -1 and the margin is printed only when it has been found.
- ``a0_rest_db`` and ``a0_mid_db`` come from two more copies of the op-amp with its bias cell and
  DAC at the same code, loaded as in trim (Rf into an idle photodiode model, the latch, 2 pF).
  Each copy has inn held by a 1 GH inductor from its output, level-shifted so that out rests at
  0.2 V or at vdd/2, and driven through 1 F from an AC source. The gain is \|v(out)/v(inn)\| at
  1 Hz. ``a0_db`` is the smaller of the two.

tests/test_loop_probe.py runs the deck's own analysis on an ideal two-pole loop with loading on
both sides of the probe and checks the DC loop gain, the crossing and the margin against the
analytic answer, and that ``a0_db`` takes the lower gain in either order.

DC (benches/dc.sp, benches/dc_post.py)
--------------------------------------

A DC sweep of the photocurrent from 0 to 60 uA in 0.1 uA steps, written to dc_transfer.txt in
the run folder. The same run then sweeps the high range from 0 to 600 uA in 1 uA steps
(dc_transfer_high.txt), and each range from 0 to 1 mA in 2 uA steps for overload
(dc_overload.txt, dc_overload_high.txt, with v(pd)). The sweep goes to 60 uA because at the fast corner (22.7 kOhm, 1.32 V) the
output is still linear at 40 uA. dc_post.py then fits the least-squares line over 0 to 28 uA.

- ``transimpedance_kohm``: the slope of that line;
- ``nonlinearity_pct``: the largest deviation from the line over 0 to 28 uA, in % of the line's
  span over 0 to 28 uA;
- ``swing_v``: walking up from zero current, the output where the deviation from the extended
  line first passes 0.2 % of that span, interpolated between the two points around it.

The high range gets the same three figures with the prefix ``high_`` over 0 to 280 uA, and
``range_ratio_error_pct`` compares the two slopes with the 1/10 that nine Rf units give.
For overload, ``overload_margin_mv`` (and ``overload_high_margin_mv``) is the lowest output at
any sweep point past full scale up to 1 mA, less the output at full scale interpolated from
the fine sweep, and ``overload_sum_min_v`` the lowest v(pd) there. ``overload_margin_worst_mv``
is the worse range, the figure of the overload_output row.

The script exits non-zero and prints nothing on a missing or garbled file, a sweep out of order
or short of full scale or of 1 mA, a flat output, or a sweep that never leaves the line. Its
known-answer tests are in tests/test_dc_post.py.

Supply (benches/supply.sp)
--------------------------

A failed operating point would silently become a transient one, so the idle current is taken
from a transient. vsup and vdd_logic ramp from 0 to {vdd} in 10 us and the run lasts 100 us
with the clock stopped. ``idd_ma`` is the average of the current out of vsup over 80 to 100 us. It includes the 10 uA
bias current, which comes from a second source (vbias_sup) at {vdd} and is added to vsup's
current. high_range then rises at 100 us and ``idd_high_ma`` is taken over 140 to 160 us, and
enable falls at 160 us and ``idd_powerdown_ua`` is vsup's current alone over 200 to 220 us.
The bias generator of the chip may keep feeding ibias in power-down, so its current is left out
of that figure, as the powerdown_current row asks.

Mode transients (range, wake, powerdown, overload)
--------------------------------------------------

Each is a plain deck of 20 to 80 us with the channel in its usual front end. The output is
written with ``wrdata`` and benches/settle_post.py takes, for each change, the time from the
change to the last exit of the output from a 1 mV band about its final level. The final level
is the mean over the last microsecond before the next change, and the script fails if the
output still moves by more than 0.5 mV there, if the file is missing or garbled, or if the
window lies outside the waveform (tests/test_settle_post.py).

- benches/range.sp: 28 uA throughout, high_range rises at 5 us and falls at 25 us;
  ``settle_us`` is the slower direction (range_settle).
- benches/wake.sp: enable rises at 5 us in the dark, falls at 30 us, the photocurrent steps to
  28 uA at 32 us and enable rises again at 35 us; ``settle_us`` is the slower wake-up
  (wake_time).
- benches/powerdown.sp: enable falls at 2 us and 280 uA flows from 4 us; ``clamp_mv`` is the
  largest distance of pd or out from vss over 10 to 20 us (powerdown_clamp).
- benches/overload.sp: 1 mA stepping to 28 uA at 10 us in the low range, then 1 mA again and
  the high range from 40 us, stepping to 280 uA at 50 us; ``recovery_us`` is the slower range
  (overload_recovery). ``sum_low_v`` is the lowest v(pd) of the run, which is reached in the
  first nanoseconds of a 1 mA step, before the clamp takes over.

Overload entry and wake-up with light (benches/step.sp, benches/wake_light.sp)
------------------------------------------------------------------------------

Both decks write ``wrdata`` of v(out) and v(pd), so every line of the file holds time, out,
time and sum. Their scripts share one reader (benches/waveform.py), which fails on a missing
file, a line that is not four finite numbers, time columns that differ, a time that does not
increase, fewer than 10 points, or a window that the waveform does not cover. Times on the
command line are in seconds or carry one of the suffixes f, p, n, u and m. On any failure a
script prints no figure and exits non-zero (tests/test_step_post.py, tests/test_wake_post.py).

benches/step.sp holds the photocurrent at full scale and steps it up into overload three times
with 5 ns edges, back to full scale between the steps. benches/step_post.py is given the start
of each step (``--steps``), the end of the window in which the step is judged (``--ends``, before
the current steps back down), a name for each step (``--names``) and the step that gives the
entry figures (``--entry``). It prints, for each step NAME and then over the steps:

===================== ===========================================================
Figure                Value
===================== ===========================================================
full_scale_NAME_v     mean of out over the 100 ns before the step, less 1 mV
out_low_NAME_v        lowest out from the step to the end of its window
sum_low_NAME_v        lowest sum over the same window
below_NAME_ns         total time in the window with out below full_scale_NAME_v
overshoot_NAME_pct    overshoot of sum on its settled level, in % of the dip
entry_ns              below_NAME_ns of the ``--entry`` step
entry_sum_v           sum_low_NAME_v of the ``--entry`` step
overshoot_pct         largest overshoot_NAME_pct
out_low_v             lowest out_low_NAME_v
sum_low_v             lowest sum_low_NAME_v
===================== ===========================================================

The output dips for a fraction of a nanosecond at the current edge, and the 1 mV under the
mean absorbs that dip. The 100 ns must hold at least 3 points, and out must be still there
(largest less smallest under 0.5 mV), or the script fails. below_NAME_ns adds every interval
below the reference, with each crossing interpolated linearly between samples. If out is
still below the reference at the end of the window, the time is undecided and the script fails.

For the overshoot, the settled level is the mean of sum over the last 0.5 us of the window,
which must hold at least 3 points with sum still (under 1 mV from largest to smallest). After
the lowest sum in the window we take the highest excursion of sum above the settled level, or
0 if it never goes above, and give it in percent of the settled level less the lowest sum. For
a second-order clamp loop this is the usual overshoot, because each swing past the final
value is that fraction of the one before. Where the settled level less the lowest sum is under
0.5 mV, sum has not moved and the overshoot is given as 0.

benches/wake_light.sp raises enable three times, in the dark, at full scale and at 1 mA, and
lowers it between the wake-ups. benches/wake_post.py is given the rise of enable for each
wake-up (``--events``), the end of its window (``--ends``) and a name for each (``--names``).
For each wake-up NAME it prints ``out_low_NAME_v`` and ``sum_low_NAME_v``, the lowest out and
sum from the rise of enable to the end of the window, and then ``out_low_v`` and
``sum_low_v``, the lowest of each over the wake-ups.

benches/blk_delay.sp runs mpd_bias and mpd_delay alone, with enable through a kit buffer, and
``delay_us`` is the longer of the delays from enable to release at a first wake-up and after a
2 us power-down (release_delay).

Leakage (benches/leak.sp)
-------------------------

The blocks that touch the summing node (mpd_clamp, mpd_feedback with S2, and the summing-node
gate) each get their own source on their sum pin at vref, with out, y and sg at vref as well,
at zero light. ``leak_na`` adds the magnitudes of the three currents, so a clamp leaking in and
a switch leaking out do not cancel. The deck runs at the fast corner only (sum_leakage).

Trim (benches/trim.py)
----------------------

One ngspice run a sample. The untrimmed offset and the DAC's reach are read in closed loop at
codes 32, 0 and 63, then the search runs in the control block: each bit is kept while the
open-loop output stays below the trim reference (vref, through mpd_midrail) at an operating
point. The trimmed offset is read in closed loop as V(sum) - V(vref), and once more with
high_range raised (``offset_trimmed_high_mv``). Note that this search decides each bit by an
operating-point comparison of out with mid, not by the latch's timed votes. The latch's -0.05
to 0.79 mV of offset over an open-loop gain near 2000 moves the trip point by under 1 uV at the
input, so the difference is far below a step. Only channel_offset and fuse_offset use the latch
and the logic.

Every op of the deck failed its first Newton run from the zero start, so the deck leaves that
run out (``optran 0 1 1 10n 200u 0``): gmin stepping, then source stepping, then a transient op
with 10 ns steps over 200 us. On three mismatch samples in trial runs an op had failed every
stepping and the default transient op, and the sample's figures went missing; with these
settings all 300 decks of a 100-sample run at tt, slow and fast went through
(doc/failures/trim_op_convergence.rst).

Headroom (benches/headroom.sp)
------------------------------

The operating point at rest and with 28 uA of photocurrent. The device probes need the
schematic's device names, which the extracted core does not keep, so the deck builds the channel
from its cells with mpd_opamp and mpd_trim_dac in place of mpd_core (held to mpd_channel.sp by
tests/test_loop_netlist.py). ``sat_margin_mv`` is the least Vds - Vdsat (the model's vdss) over
M1, M2, M5, M3, M4, Mc3, Mc4, M6 and M7 at both points. tests/test_headroom_margin.py checks the
deck's own picking of the worst device and point, in both orders, and that a missing margin
withholds the figure. The deck then raises high_range and prints ``slice_share_pct``, the
current of M6 and M6b at 280 uA as a share of their current at zero light.

Channel over seeds and clock phases (benches/channel.sp)
--------------------------------------------------------

benches/channel.sp runs the whole channel for 3 ms: the supply ramp, a reset, a start pulse at
``tstart`` (220 us unless set) that the logic takes on the next rising edge of ck, the search
through d_cosim, then the trimmed offset, the dark output and the gain from a 28 uA step. Its
largest step is 200 ns. ``make channel-robustness`` runs it at tt on two mismatch samples (and
the nominal run) of each of the seeds 7, 11 and 23, and at slow with no samples and tstart at
210, 230, 250, 270 and 290 us, five places in one 100 us clock period (250 us falls 0.1 ns before
a rising edge of ck). A run has gone through when signoff printed the bench's figures and no row
went unmeasured; a row missed at slow (channel_gain_typical, a row of tt) is not counted. The
target fails if any run did not go through. Each run of it is recorded below, with every run
that it made (doc/failures/channel_timestep_at_clock_edge.rst).

.. list-table::
   :header-rows: 1

   * - Tree
     - tt, seeds 7, 11, 23 (9 runs)
     - slow, five start times
   * - 5 ns clock edges before the fix, largest step 50 ns (seed 7 only, the landed tree)
     - sample 70001 of seed 7 stopped at 1.150 ms
     - not run
   * - 100 ps clock and bridge edges, 100 ns step, 80 us start pulse, latch clocked always
     - 9 of 9 through
     - 4 of 5 through; at 250 us the start pulse was missed and the run stopped at 0.401 ms
       with the latch deciding outside a search
   * - as above with the latch clocked only during a search and a 150 us start pulse
     - 9 of 9 through
     - 5 of 5 through
   * - as above with chgtol 1e-16 in the whole configuration (a trial, not kept)
     - 9 of 9 through
     - 5 of 5 through
   * - the third row with a 200 ns largest step (the tree of the mode transients)
     - 9 of 9 through
     - 5 of 5 through
   * - a 1 us largest step, trim reference at vref (a trial, not kept)
     - 6 of 9 through: the nominal run, which the three seeds share, stopped at 2.000 ms
       with "Timestep too small"; the six samples went through, codes 28 to 30
     - 4 of 5 through; at 250 us the run stopped at 0.700 ms with "Timestep too small"
   * - a 500 ns largest step, trim reference at vref (a trial, not kept)
     - 6 of 9 through: the nominal run stopped at 2.000 ms as at 1 us
     - 5 of 5 through
   * - a 200 ns largest step, trim reference at vref (the tree as it stands)
     - 9 of 9 through
     - 5 of 5 through

On the tree as it stands (``make channel-robustness CHANNEL_ROBUSTNESS_JOBS=8``, 12.3 min of
wall time, with the crossing benches running beside it for most of that, and 52.4 min of CPU for
its 14 runs; 45.6 min on the tree of the mode transients, 70.1 min at 100 ns and 98.5 min in the
trial with chgtol) the trimmed offsets lie from -0.093 mV to +0.111 mV (the nominal run) at tt,
with codes 28 to 30, and at +0.088 mV at slow, where every start time gives code 29 and the same
figures, because the search runs on the same clock edges once the start has been taken. The
rows that the bench feeds hold on every run; channel_gain_typical, a row of tt, reads the slow
corner's 27.2 kOhm there and is not counted. The trials at 1 us and 500 ns took 32.6 and 36.2
min of CPU for their 14 runs.

Results
-------

The figures of every row, with the run and the view (schematic or extracted) that made them,
are in the README's results table.
