Design notes
============

The channel is a shunt-feedback transimpedance amplifier. A two-stage Miller
op-amp holds the photodiode's cathode, the summing node, at vref (0.2 V), and
the photocurrent flows out of it through Rf (25 kOhm rppd) so that the output
is 0.2 V + Rf x Ipd. Cf (2 pF cap_cmim) across Rf sets the bandwidth. The
op-amp senses the summing node through a transmission gate. For trim a second
gate moves the sensing gate to vref, the loop opens, a StrongARM latch reads
the output against vref, its rest level, and the logic searches the 6-bit code of a
current DAC that injects into the first-stage loads. The latch's clock is gated
with trim_en in mpd_modes, so it decides only during a search: outside it the
trim reference is off, the latch would decide each period with one input
device off, its outputs crawling through mid-rail, and each decision would kick
the output that the ADC reads (doc/failures/channel_timestep_at_clock_edge.rst).

Every figure in these notes comes from the schematic. Each names the run that
made it. ``signoff sim signoff/mpd_tia.toml BENCH`` is written as ``sim BENCH``,
and the configuration's full run as ``signoff run``.

Op-amp
------

The input pair M1/M2 is PMOS, because its inputs sit at 0.2 V. Each device is
240 um / 1 um in 24 fingers of 10 um and carries 17.5 uA, so it runs in weak
inversion with gm/Id near 25 at 27 C. The wells are tied to vdd, which raises
\|Vthp\| through the body effect and lifts the tail node. The first-stage loads
are a long-L NMOS mirror (45 um / 4 um) under a low-voltage cascode, and the
second stage is an NMOS common source M6 (60 um / 0.5 um) with a 200 uA PMOS
source M7. Cc (3 pF) and Rz (2.6 kOhm rppd) compensate the loop. Every PMOS
current comes from the bias line vbp, where a PMOS of L = 0.5 um carries
1.0 uA per um.

.. list-table:: Op-amp devices
   :header-rows: 1

   * - Device
     - W / L (um)
     - Current
     - Reason
   * - M1, M2
     - 240 / 1, 24 fingers
     - 17.5 uA
     - weak inversion for the lowest white noise, 240 um2 for flicker
   * - M5
     - 35 / 0.5
     - 35 uA
     - tail, a single device for headroom
   * - M3, M4
     - 45 / 4
     - 17.5 uA
     - loads at gm3/gm1 of 0.64 to 0.67, long L for flicker
   * - Mc3, Mc4
     - 48 / 1
     - 17.5 uA
     - weak-inversion cascode, about 5 dB of first-stage gain
   * - M6
     - 60 / 0.5
     - 200 uA
     - gm/Id near 15, 28 to 79 mV above its vdss at out = 0.2 V
   * - M7
     - 200 / 0.5
     - 200 uA
     - output source from vbp

Headroom of the input pair and loads
------------------------------------

Every device of the op-amp that must stay saturated is held to Vds - Vdsat of
at least 30 mV, with Vdsat read as the model's own vdss. The headroom bench
(``sim headroom``) runs the operating point of the whole channel at rest and
with 28 uA of photocurrent, prints each device's margin at both points, and
prints the least of them as sat_margin_mv, with the binding device in a line
of its own. The row saturation_margin reads that figure.

Two stacks bind. On the mirror's input side M3 is diode-connected through the
cascode Mc3, so both must fit under Vgs3 (ld_a). On the output side M4 and
Mc4 must fit under Vgs6 (ld_b), which M6 sets. At ff and 85 C an NMOS has a
vdss of 0.13 V or more even in weak inversion, 0.15 to 0.17 V at the loads'
gm/Id, and this kit's threshold falls with L, so a device of 1 um or longer
runs at a Vgs only about 50 mV above its own vdss. Both stacks need about
0.345 V there. The long loads give Vgs3 = 0.21 V, and M6, which must itself
stay saturated at out = 0.2 V, gives Vgs6 = 0.275 V at rest and 0.232 V at
28 uA. The fast corner at rest therefore binds, through Mc3. The input pair does not
bind. Its source sits 0.2 V + Vsg1 above vss and M1 keeps more than 0.2 V of
margin at every corner, because the wells at vdd raise \|Vthp\|.

.. list-table:: Saturation margin Vds - Vdsat in mV, first cut (sim headroom, schematic)
   :header-rows: 1

   * - Device
     - tt rest
     - tt 28 uA
     - slow rest
     - slow 28 uA
     - fast rest
     - fast 28 uA
   * - M1
     - 257
     - 256
     - 271
     - 271
     - 237
     - 237
   * - M2
     - 178
     - 222
     - 178
     - 225
     - 173
     - 216
   * - M5 (tail)
     - 413
     - 413
     - 264
     - 264
     - 572
     - 572
   * - M3
     - -3.6
     - -3.6
     - -5.2
     - -5.3
     - -13.8
     - -13.9
   * - M4
     - -0.5
     - -2.2
     - -2.3
     - -3.8
     - -0.5
     - -7.8
   * - Mc3
     - 10.5
     - 10.6
     - 130
     - 130
     - -91.9
     - -91.7
   * - Mc4
     - 87.0
     - 44.1
     - 221
     - 175
     - -36.7
     - -75.1
   * - M6
     - 51.7
     - 768
     - 78.8
     - 860
     - 28.2
     - 681
   * - M7
     - 852
     - 154
     - 758
     - -3.4
     - 951
     - 315
   * - Vgs3 / Vgs6 (V)
     - 0.272 / 0.350
     - 0.272 / 0.306
     - 0.335 / 0.429
     - 0.335 / 0.382
     - 0.211 / 0.275
     - 0.211 / 0.232

The table was run with the first 8.45 um DAC unit, where sat_margin_mv was
-3.6 at tt (M3), -5.3 at slow (M3) and -91.9 at fast (Mc3 at rest). With the
8.13 um unit, whose extra 4 % of DAC current lands in the loads, it is -3.9,
-5.5 and -91.6 in the release run of signoff/mpd_tia.toml, and at the
crossing corners -91.8 (ff, 85 C, 1.08 V, Mc3 at rest), -66.4 (ss, 85 C,
1.08 V, wcs passives, M7 at 28 uA), -5.5 (ss with bcs passives) and -91.6
(ff with wcs passives), in doc/crossings.rst. The loads run at gm3/gm1 of
0.66 at tt, 0.67 at slow and 0.64 at fast, and the noise at fast with 3 pF is
1.77 nA rms (``sim noise --corner fast``).

M7 binds at slow with 28 uA for a different reason. The output is then
0.96 V on a 1.08 V supply, which leaves M7 0.12 V against a vdss of 0.123 V,
and a PMOS at -40 C keeps a vdss of 80 to 90 mV even in deep weak inversion.

Three redesigns were tried (doc/failures/opamp_saturation_margin.rst). A
short M6 raises Vgs6 but costs 6 to 10 dB of gain and leaves the input side
as it was. A stacked-diode mirror saturates Mc3 at fast but takes M1 out of
saturation at slow. Level shifts from ld_a into the mirror gate and from ld_b
into M6 hold every load-stack device at 26 mV or more at all three corners,
but the first-stage output then sits 0.13 V higher, M2's Vsd falls to about
0.18 V and the gain drops to 57 or 58 dB, which would double or triple the
trim shift.
The first cut is therefore kept, and the row stays pending as out of reach in
this topology.

Open-loop gain and stability
----------------------------

The loop bench holds the op-amp's output at 0.2 V and at vdd/2 with a DC-only
path and reads the gain (``sim loop``). The first cut reaches 67.3 dB at tt and
63.7 dB at fast with the output at 0.2 V, and 66.1 to 71.0 dB at mid-rail. The
first stage gives about 41 to 44 dB and M6 at Vds = 0.2 V about 23 dB. This is
below the 70 dB that the trim budget asks for, and the project row opamp_gain
is pending (doc/failures/opamp_open_loop_gain.rst). The load-stack attempts
showed that the first stage is set by M2's output resistance, which falls as
its Vsd nears vdss, rather than by the cascode.

Rz was raised from 1.1 kOhm to 2.6 kOhm after the first full run gave a phase
margin of 55.1 degrees at fast with 3 pF. The left-half-plane zero near
20 MHz then lifts the margin to 64.4 degrees there, and the bandwidth at slow
with 1.5 pF falls from 3.10 to 2.96 MHz (``signoff run``). The figures of that
run are in the README.

Trim
----

One code step moves 2 Iunit between the two sides of the mirror. Iunit is
52 nA at tt, so a step is 0.25 mV with gm1 near 420 uS. Code 32 leaves one
unit to spare on the ld_a side, +0.5 LSB, so the codes span -31.5 to +31.5
LSB (about +-7.9 mV at tt).

The search nulls the offset with the open-loop output at the latch's
reference, while the channel rests at vref (0.2 V), so the offset at rest
differs by (Vref_latch - 0.2 V)/A0. With 63 to 68 dB of gain and the
reference at mid-rail, as first built, that was 0.7 to 1.0 of a step, and at
a quarter of vdd, as built next, 43 uV at tt, 29 uV at slow (1.08 V) and 104
uV at fast (1.32 V). A reference that divides vdd follows the supply while
the rest level follows vref, so the shift differs from corner to corner and
no fixed half step centres all three. The reference is now vref itself,
switched and filtered in mpd_midrail, so the shift is gone at every corner
and supply. The sign-only search truncates, which leaves the residual half a
step low, and a code step moves two unit currents, so the half-step cell is
one unit steered into ld_b while trim_en is high. The steps that led here,
with each one's mean, are in doc/failures/trim_residual_centring.rst,
doc/failures/trim_half_step_sign.rst and
doc/failures/trim_mean_after_netlist_change.rst.

.. list-table:: Trimmed offset over 30 samples, mV (sim trim --samples 30, schematic)
   :header-rows: 1

   * - Corner
     - Mean
     - Range
   * - tt
     - -0.001
     - -0.116 to 0.117
   * - slow
     - +0.005
     - -0.093 to 0.089
   * - fast
     - +0.024
     - -0.135 to 0.139

The row offset_trimmed_mean holds the mean within 0.03 mV at every corner,
here and on the extracted core; over 100 samples its centre lies within
0.013 mV of zero (doc/failures/trim_mean_after_netlist_change.rst). The
figures on the extracted core are in the README.

Noise budget
------------

The budget is taken at the fast corner (85 C, Rf = 22.7 kOhm at bcs) with
Cpd = 3 pF, from 1 kHz to 2 MHz. Any voltage noise en in series with the
sensing gate reaches the input as en x \|1/Rf + j 2 pi f Ct\|, where Ct is Cpd +
Cf + Cin, about 6 pF. The op-amp's input-referred noise was read from a .noise
run of mpd_core as a follower with mpd_bias (``sim opamp_noise``): 13.3 nV/rtHz
at 1 MHz and 81 nV/rtHz at 1 kHz at fast, 11.6 and 76 nV/rtHz at tt. The
white part is about 1.5 times that of the pair alone (8.7 nV/rtHz from 4q Id /
gm1^2), which is the share of the loads at gm3/gm1 = 0.65 plus the cascode, DAC
and tail.

.. list-table:: Input-referred noise at fast, Cpd = 3 pF, 1 kHz to 2 MHz
   :header-rows: 1

   * - Source
     - Estimate
     - nA rms
   * - Rf thermal
     - sqrt(4kT/Rf x B)
     - 1.32
   * - en white through 1/Rf
     - 13.3 nV/rtHz / Rf x sqrt(B)
     - 0.83
   * - en white through Ct
     - en 2 pi Ct sqrt(f2^3 / 3)
     - 0.82
   * - flicker, 81 nV/rtHz at 1 kHz
     - through 1/Rf and Ct
     - 0.34
   * - TG1, 310 Ohm at worst
     - through Ct
     - 0.14
   * - total
     - quadrature sum
     - 1.80

The noise bench (``sim noise --corner fast``) gives 1.77 nA rms at 3 pF with
1.32 nA of it from Rf alone, so the estimate holds within 2 %. The limit is
2.5 nA rms. The feedback resistor is the floor, and the amplifier adds about
as much again in power, most of it through Ct near the top of the band.

ngspice's integrated noise is an rms value in A (for a current input) over
the analysis band. tests/test_noise_units.py checks this on a lone rppd of
25 kOhm and on an ideal 10 kOhm resistor against sqrt(4kT/R x B) at 27 C,
where both agree within 0.2 %.

Second range
------------

The high range serves lasers whose monitor current reaches 280 uA. Rf2 and
Cf2 run from out to a node y, and S2 joins y to the summing node while
high_range is high. Rf2 is nine copies of the Rf unit (rppd, 2 um by 193 um)
in parallel, so Rf1 || Rf2 is exactly a tenth of Rf1 and the two ranges move
together over the rppd spread. Cf2 is three copies of the Cf unit, 8 pF in
all with Cf1. The sensing gate moves to y through a third transmission gate
(TG3), so the op-amp senses the far end of S2 and Ron2 enters the gain only
as -Ron2/(Rf1 + Rf2).

.. list-table:: S2 and the gain (Ron2 from a scratch operating-point deck of the schematic channel in the high range, not committed)
   :header-rows: 1

   * - Corner
     - Ron2 at 28 / 280 uA (Ohm)
     - -Ron2/(Rf1 + Rf2)
     - range_ratio (sim dc)
   * - tt
     - 44.2 / 43.7
     - -0.16 %
     - -0.19 %
   * - slow
     - 68.3 / 66.1
     - -0.25 %
     - -0.25 %
   * - fast
     - 39.0 / 38.7
     - -0.14 %
     - -0.29 %

range_ratio is the high range's transimpedance over the low range's, against
1/10. The rest of it at fast is the off leakage of S2 and the clamp, which
the low range sees at full scale. Sensing at the summing node instead would
add +Ron2/Rf2, about +1.4 %, which the planted fault fault_kelvin shows
(range_ratio of +1.26 to +2.10 %, sim dc on the patched copy).

S2 is an NMOS of 20 um at minimum length. It carries 90 % of the current in
the high range, and the 11 to 19 mV across it at 280 uA (39 to 68 Ohm, the
table above) shifts the photodiode's bias only. In the low range S2 and TG3 are off, y follows out through Rf2, and
S2's off capacitance adds a few tens of fF to Cf1.

Output slice
~~~~~~~~~~~~

At 280 uA out must source more than M7's 200 uA. A second slice (M6b 90 um,
M7b 300 um, both at L = 0.5 um) is switched in with the range through gate
switches on the slice side, so that in the low range ld_b and vbp see only
a switch's off junction. M6b:M6 equals M7b:M7, which keeps the stage's
balance and the trimmed offset the same in both ranges. A plain copy of M6
and M7 keeps only about 15 % of the rest current in M6 and M6b at 280 uA at
slow, where M7 and M7b sit at 0.18 V of Vsd. With the 1.5 times slice the
headroom bench gives (sim headroom --corner slow --schematic):

- M6 and M6b carry 526 uA at rest and 148 uA at 280 uA, 28 % of rest;
- high_output_swing is 1.03 V at slow and 0.98 V at fast (sim dc);
- high_supply_current is 0.600 mA at tt, within the 0.62 mA limit.

The slice's rest current is what binds the supply, so a wider slice would not
fit. Rz and Cc are unchanged. The larger gm6 raises the second pole, and the
high range's phase margin is 72.7 degrees at fast with 3 pF (sim loop,
schematic).

Trim gates the range off (mpd_modes), so S2, TG3 and the slice are off during
a search, and one trim serves both ranges (high_offset_trimmed).

High-range noise
~~~~~~~~~~~~~~~~

The op-amp's own noise dominates the high range, because 1/Rf is ten times
larger while Rf's current noise grows only by the square root. The shares
below are from ngspice's per-device totals of a scratch .noise deck of the
schematic channel in the high range (fast, 3 pF, 1 kHz to 2 MHz, not
committed), combined in quadrature by block. Its total, 9.90 nA, matches the noise
bench's 9.91 nA.

.. list-table:: High-range input noise at fast, Cpd = 3 pF
   :header-rows: 1

   * - Source
     - nA rms
   * - input pair M1, M2
     - 7.42
   * - loads and cascodes
     - 4.49
   * - Rf2, nine units
     - 3.96
   * - DAC unit cells
     - 1.70
   * - Rf1
     - 1.32
   * - TG3
     - 1.15
   * - tail, bias, the rest
     - 0.52
   * - total
     - 9.90 (limit 12)

Of the op-amp's part, 7.0 nA is channel thermal noise and 3.1 nA flicker.

Power-down
----------

enable low stops every current of the channel (mpd_modes decodes it through
kit cells):

- vbp is pulled to vdd, which stops M5, M7, M7b, the cascode bias, the DAC,
  and the clamp amplifier;
- the ibias pin is shunted to vss and the NMOS mirror gates pulled down, so
  the chip's bias current goes to vss and the mirror's output branch draws
  nothing through the vbp pull-up;
- the summing node and out are tied to vss, so the photodiode sits at zero
  bias with the laser on and no node leaves the rails.

The sum switch is a T switch: two 12 um devices in series, with the node
between them held at vref by a third device in operation. The device on sum
then sees no drain-source voltage, and the other two leak from vref. A single
6 um device leaks 5.8 nA at ff, 85 C and 0.2 V, more than the whole
sum_leakage budget. The pair holds sum within 28 to 32 mV of vss at 280 uA
(powerdown_clamp). The trim code lives in the logic, which stays powered, and
enable low aborts a search and restores the code held before it.

Overload
--------

Above full scale the output stage runs out of current, the loop opens and the
summing node falls. Without a clamp it falls until the NMOS devices on it with
their gates at vss (S2, TG3, the sum switch) turn on, and their current from
out through Rf2 folds the output back into its valid range.

A passive follower cannot hold sum here. Its current must span from about a
nanoampere of leakage at rest to 1 mA, six decades, within the few hundred
millivolts between vref and the point where junctions and the off switches
conduct, and a MOS device needs about 90 mV a decade at 85 C in weak
inversion alone. mpd_clamp therefore closes its own loop, with two paths onto
sum:

- a level amplifier (1 uA, a PMOS pair skewed 1:4) compares sum with vref and
  drives the gate cg of a 40 um NMOS follower from vdd. Both halves of the
  pair are mirrored onto cg, so cg can rise to within a few hundred
  millivolts of vdd and the follower carries 1 mA at the level. The skew puts
  the level about n Ut ln 4 below vref, where the main loop no longer holds
  sum, so the two loops never act together. A 1 pF cap_cmim on cg is the
  level loop's dominant pole;
- a slew boost for fast falls. A second pair, skewed 1:27 in width, trips
  about n Ut ln 27 below vref (86 to 130 mV over temperature, three times the
  level's depth). Its output switches a 50 uA replica current from vbp onto
  the gate fg of a second 40 um follower, ten times the replica, so the boost
  follower carries about 500 uA with sum at vss and more below it. At rest
  and in steady overload sum sits above the trip point and fg is held at
  vss.

In operation cg rests within 14 mV of vss at tt and 28 mV at ff and 85 C,
and fg at vss, so both followers sit 0.17 V or more below their threshold.
The clamp adds 2.26 nA of leakage on sum at fast, against 1.43 nA for the
single follower before (``sim leak --corner fast``), and only gate and
junction capacitance. The clamp is held off during trim and power-down.

With the clamp, out stays above its full-scale level from full scale to 1 mA
in both ranges, and vref sources no current in overload. The dc bench reads
the clamp's margin as the lowest out from 1.1 times full scale to 1 mA over
the output at full scale (overload_margin), 63 to 70 mV over tt, slow and
fast. sum settles 59 to 72 mV below vref at 3 times full scale and 63 to
75 mV below at 1 mA, both ranges (``sim step --corner tt,slow,fast``, the mean
over the last 0.5 us of each step, extracted core).

Level loop
~~~~~~~~~~

With the main loop open, sum sees the follower's gm_f, the feedback
conductance G_s to the railed output (1/Rf1, 40 uS, in the low range and
1/(Rf1 || Rf2), 0.4 mS, in the high range) and its capacitance C_s. The
level amplifier is a transconductor Gm into cg, so the loop is::

    L(s) = Gm / (s Cg) x gm_f / (gm_f + G_s + s C_s)

an integrator and one pole p2 = (gm_f + G_s) / C_s. Gm is the pair's
I_tail / (2 n Ut) at balance, about 15 uS at 27 C (12 to 18 uS from 85 to
-40 C), and Cg is the 1 pF cap_cmim plus the follower's gate, so the
crossover Gm / Cg is near 14e6 rad/s (2.2 MHz).

C_s is Cpd + Cf1 + Cin plus wiring: 4.7 pF with 1.5 pF and 6.2 pF with 3 pF
in the low range. In the high range S2 joins Cf2 to it, 10.6 and 12.1 pF.
The follower carries the light less what the railed output stage still
sends through Rf, from nothing just above full scale to about 1 mA:

================  ========  ===================  ============
follower current  gm_f      p2, low range, 3 pF  phase margin
================  ========  ===================  ============
1 uA              0.03 mS   11e6 rad/s           38 deg
10 uA             0.3 mS    55e6 rad/s           76 deg
100 uA            2.5 mS    0.4e9 rad/s          88 deg
1 mA              8 mS      1.3e9 rad/s          89 deg
================  ========  ===================  ============

In the high range G_s alone puts p2 above 33e6 rad/s, a margin of 67 degrees
or more at any follower current, and 1.5 pF only raises p2. The loop is
therefore well damped everywhere except in a narrow band just past the
output stage's limit in the low range (about 41 uA at tt), where the
follower carries a few microamperes. None of the three steps of the rows
lands there: 1.1 times full scale stays inside the output stage's range and
3 times full scale leaves the follower about 40 uA. Steps to 1.5, 1.65 and
1.8 times full scale (scratch deck, low range) settle without ringing at
tt, slow and fast; at fast and 1.8 times the overshoot figure reads 36 to
42 % because sum first dips 26 mV at the step's edge while the output slews
to its rail, then comes down from above to the clamp's level.

Entry into overload
~~~~~~~~~~~~~~~~~~~

A 5 ns step from full scale to 1 mA removes 0.97 mA x t^2 / 10 ns of charge
from sum, so with C_s = 6 pF sum passes the boost's trip point about 2.5 ns
after the step starts and would reach -0.3 V at about 5.6 ns, falling at
0.17 V/ns after the edge. The level loop cannot help in that time, because
its gate slews at 1 uA / 1 pF = 1 V/us. The boost is sized from this budget:

- the comparator's pair at L = 0.13 um with 0.5 pF on its tail trips within
  about 1 ns of sum passing its trip point;
- a 2 um NMOS against a 1 uA load inverts it, and its PMOS switch passes the
  replica current onto fg, which rises to about 0.55 V within 0.5 ns;
- the boost follower then carries the light at sum near 0 V.

On the extracted core sum's lowest point after the step is -0.065 to
-0.163 V over both ranges, 1.5 and 3 pF and the three corners, and out
stays below full scale for 4.6 to 12.1 ns (``sim step --corner
tt,slow,fast``). The level loop then takes the current over within about
0.5 us, sum rises above the trip point and the boost lets go. The two
followers never fight, because the boost only acts below the level.

Wake-up order
-------------

Waking with light on releases sum while the light still flows, and with 1 mA
in the high range the output stage (about 500 uA) cannot carry it even with
valid bias, so the clamp must, and it must be ready before sum is released.
mpd_delay times the release from a current rather than a threshold on vbp,
because settled vbp runs from 0.55 V at slow to 0.94 V at fast. A tenth of
ibias, from five copies of the bias reference in series on vbp, charges
2.2 pF of cap_cmim, and a reader at vdd/2 ends the wait 1.40 to 1.63 us after
enable (release_delay, blk_delay bench), vbp's own start-up included. The
order is:

1. On enable the bias starts, the out pull-down lets go, and the boost
   comparator is armed. The op-amp senses sum, still held at vss, so out
   sits at its upper rail through the wait.
2. After the delay, hold falls: sum's T switch opens, S2 may close, and the
   level path is freed. The comparator has already tripped on sum at vss,
   so the boost follower's gate rises as soon as its hold switch lets go and
   catches the light within a nanosecond.

While sum waits at vss the boost's 50 uA replica flows into its gate's hold
switch; the level path is held off, because with sum at vss it would drive
its follower into the T switch. enable low clears release within a gate
delay and resets the delay's capacitor in about 30 ns, so a short power-down
starts a full wait again.

With zero light, full scale and 1 mA at each wake-up, out stays above
-0.040 V and sum above -0.206 V at tt, slow and fast in both ranges with
1.5 pF (``sim wake_light --corner tt,slow,fast``), and the output settles
within 1 mV 1.89 to 2.03 us after enable (wake_time), against 0.45 to
0.63 us before the delay was added. With 1 mA the T switch holds sum 92 mV
below vss during the wait, inside the 0.3 V that keeps the NMOS switches on
sum off.

At the release the output is not monotonic. In the dark it undershoots to
0.10 V (low range) and 0.14 V (high range) for about 0.1 us, and at 1 mA in
the high range it falls from the low range's rail to 0.59 V for about 70 ns
before it rises to its overload level (tt, 1.5 pF, ``sim wake_light --corner tt``, read with
``benches/model.py --wake``). This lies inside wake_time, before which the
ADC is not read, and the rows hold; its cause was not traced and it was not
designed out.
