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
  analysis range);
- ``spot_1k_pa`` and ``spot_1meg_pa``: the input-referred density at 1 kHz and 1 MHz;
- ``rf_rms_na``: the feedback resistor's own share, from ngspice's per-device summary. The
  resistor's noise is a current at the summing node, so its input-referred share is its own
  current noise, thermal plus any flicker from the dark current.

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
the deck builds the loop from mpd_bias, the two mpd_tgate with their sg13g2_inv_1, mpd_core, Rf
(rppd, 2 um by 193 um), Cf (cap_cmim, 36 um by 36 um), mpd_midrail and mpd_latch, connected
exactly as in mpd_channel.sp, with the same wire loads. The probe sits between the summing-node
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
  0.2 V or at vdd/2, and driven through 1 F from an AC source. The gain is |v(out)/v(inn)| at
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

Results
-------

All figures are from the schematic at the tt, slow and fast corners. The ac and loop figures
are from ``signoff run signoff/mpd_tia.toml``, made after Rz was raised to 2.6 kOhm. The others
are from runs of the same decks with the same cells before that change, which does not move
them: the noise figures agree with the full run to the digits shown, and the dc and supply
figures are DC or idle values.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Cpd
     - tt
     - slow
     - fast
     - Limit
   * - noise, in_rms_na (nA rms)
     - 1.5 pF
     - 1.449
     - 1.201
     - 1.688
     - at most 2.5
   * - noise, in_rms_na (nA rms)
     - 3 pF
     - 1.521
     - 1.263
     - 1.767
     - at most 2.5
   * - noise, rf_rms_na (nA rms)
     - 3 pF
     - 1.151
     - 0.973
     - 1.317
     -
   * - noise, spot_1k_pa (pA/rtHz)
     - 3 pF
     - 3.14
     - 2.59
     - 3.67
     -
   * - noise, spot_1meg_pa (pA/rtHz)
     - 3 pF
     - 1.04
     - 0.86
     - 1.21
     -
   * - ac, bw_mhz
     - 1.5 pF
     - 3.68
     - 2.96
     - 4.78
     - at least 2
   * - ac, bw_mhz
     - 3 pF
     - 3.89
     - 3.11
     - 4.99
     - at least 2
   * - ac, peaking_db
     - both
     - 0
     - 0
     - 0
     - at most 1.999
   * - loop, pm_deg
     - 1.5 pF
     - 80.5
     - 91.7
     - 69.8
     - at least 55
   * - loop, pm_deg
     - 3 pF
     - 75.0
     - 85.9
     - 64.4
     - at least 55
   * - loop, f_unity_mhz
     - 3 pF
     - 7.61
     - 8.90
     - 6.96
     -
   * - loop, a0_rest_db (out at 0.2 V)
     -
     - 67.3
     - 67.6
     - 63.7
     -
   * - loop, a0_mid_db (out at vdd/2)
     -
     - 71.0
     - 70.4
     - 66.1
     -
   * - dc, transimpedance_kohm
     - 3 pF
     - 24.966
     - 27.198
     - 22.714
     -
   * - dc, nonlinearity_pct
     - 3 pF
     - 0.0015
     - 0.0011
     - 0.0022
     - at most 0.2
   * - dc, swing_v
     - 3 pF
     - 1.184
     - 1.070
     - 1.256
     - at least 0.9
   * - supply, idd_ma
     - 3 pF
     - 0.278
     - 0.273
     - 0.282
     - at most 0.62 (tt)

Notes on these results:

- The phase margin is lowest at the fast corner with 3 pF. It was 55.1 degrees with the first
  Rz of 1.1 kOhm, and is 64.4 degrees with 2.6 kOhm.
- The open-loop gain is below the 70 dB that the trim residual budget assumes, at every corner
  with the output at 0.2 V and at the fast corner at vdd/2 (doc/failures/opamp_open_loop_gain.rst).
- The feedback resistor gives 1.15 of the 1.52 nA rms at tt with 3 pF, about 57 % of the noise
  power, and a similar share at the other corners. Flicker dominates the 1 kHz spot figure,
  which is four times the resistor's 0.81 pA/rtHz.
