Channel benches
===============

Five ngspice testbenches hold the channel's small-signal, DC and supply rows. Every one of
them drives the channel as the chip will, with the same front end:

- a photodiode model on the pd pin: the photocurrent source, a dark current of {idark},
  Cpd of {cpd} (3 pF where the row has no ``at``) and a 1 GOhm shunt;
- vref from a {vref} source through 100 Ohm;
- the 10 uA bias sunk into the ibias pin (``iib vdd ibias {ibias}``);
- clk held low by a kit inverter (sg13g2_inv_1), so the trim clock is stopped;
- trim_en low and the code at 100000, each pin driven by a kit buffer (sg13g2_buf_1) from a
  rail-level input;
- the ADC's 2 pF on out.

The buffers and the clock inverter have their own supply (vdd_logic) at {vdd}, so the channel's
supply source vsup carries the channel alone plus the bias current. The noise, ac, dc and supply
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
the run folder. The sweep goes to 60 uA because at the fast corner (22.7 kOhm, 1.32 V) the
output is still linear at 40 uA. dc_post.py then fits the least-squares line over 0 to 28 uA.

- ``transimpedance_kohm``: the slope of that line;
- ``nonlinearity_pct``: the largest deviation from the line over 0 to 28 uA, in % of the line's
  span over 0 to 28 uA;
- ``swing_v``: walking up from zero current, the output where the deviation from the extended
  line first passes 0.2 % of that span, interpolated between the two points around it.

The script exits non-zero and prints nothing on a missing or garbled file, a sweep out of order
or short of 28 uA, a flat output, or a sweep that never leaves the line. Its known-answer tests
are in tests/test_dc_post.py.

Supply (benches/supply.sp)
--------------------------

A failed operating point would silently become a transient one, so the idle current is taken
from a transient. vsup and vdd_logic ramp from 0 to {vdd} in 10 us and the run lasts 100 us
with the clock stopped. ``idd_ma`` is the average of the current out of vsup over the last
20 us. It includes the 10 uA bias current, which the channel draws from vdd through iib.

Headroom (benches/headroom.sp)
------------------------------

The operating point at rest and with 28 uA of photocurrent. The device probes need the
schematic's device names, which the extracted core does not keep, so the deck builds the channel
from its cells with mpd_opamp and mpd_trim_dac in place of mpd_core (held to mpd_channel.sp by
tests/test_loop_netlist.py). ``sat_margin_mv`` is the least Vds - Vdsat (the model's vdss) over
M1, M2, M5, M3, M4, Mc3, Mc4, M6 and M7 at both points. tests/test_headroom_margin.py checks the
deck's own picking of the worst device and point, in both orders, and that a missing margin
withholds the figure.

Results
-------

The figures of every row, with the run and the view (schematic or extracted) that made them,
are in the README's results table.
