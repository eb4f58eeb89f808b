Bias mirror, transmission gate, trim reference divider and trim DAC
==============================================================

These four blocks surround the op-amp. Every figure below comes from the
schematic, with `signoff sim signoff/mpd_tia.toml BENCH` on the named testbench at the named corner. The
corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast
(ff, 1.32 V, 85 C, bcs passives). Two crossings were run once as well: fast at
1.08 V (``--at vdd=1.08``) and slow at 85 C (``--at temp=85``).

Bias mirror (mpd_bias)
----------------------

The 10 uA sunk at the ibias pin enters a stacked pair of NMOS diodes, a cascode
over a mirror device. The output branch copies it 1:1 through a matching
cascode and pulls it out of the PMOS reference diode, whose gate is vbp. The
block draws 20 uA in all, 10 uA in each branch.

We chose stacked diodes over a wide-swing mirror with a level-shift resistor,
because the resistor leaves no working window at the fast corner
(doc/failures/bias_level_shift_window.rst). The PMOS reference is 9.7 um rather
than 10 um, so that a PMOS at vbp with L = 0.5 um carries 1.0 uA per um of W at
Vsd 0.4 V and tt.

=========== ==================== ==========================================
Device      W / L (um)           Reason
=========== ==================== ==========================================
xmc1, xmc2  16 / 2, 4 fingers    long L for a low threshold and headroom
xm1, xm2    16 / 2, 4 fingers    wide for a low Vgs under the output cascode
xmp         9.7 / 0.5, 2 fingers 1.0 uA/um at Vsd 0.4 V, gm/Id 14.3 at tt
=========== ==================== ==========================================

The testbench blk_bias loads vbp with a 35 um / 0.5 um PMOS held at Vsd 0.4 V.

================ ======= ======= ======= =============== ==============
Figure           tt      slow    fast    fast at 1.08 V  slow at 85 C
================ ======= ======= ======= =============== ==============
tail_ua          34.97   34.33   35.51   35.39           34.94
idd_ua           20.02   19.96   20.08   20.04           20.00
vsg_v            0.457   0.527   0.377   0.377           0.474
cascode_vds_v    0.453   0.200   0.714   0.480           0.312
mirror_vds_v     0.290   0.353   0.229   0.223           0.294
ibias_v          0.605   0.757   0.459   0.459           0.626
================ ======= ======= ======= =============== ==============

From the operating point of the same circuit, the output cascode has Vds 0.200 V
against a Vdsat of 0.110 V at the slow corner, and the mirror device 0.229 V
against 0.159 V at the fast corner. The PMOS reference is a diode, so it is
always saturated, and the 35 um load at Vsd 0.4 V has a Vdsat of 0.12 V (slow)
to 0.17 V (fast). On two mismatch samples at tt, tail_ua spreads from 34.17 to
35.27 uA.

Note that the ibias pin sits at 0.76 V at the slow corner, which leaves
0.32 V of compliance to the bias current source on the chip.

Transmission gate (mpd_tgate)
-----------------------------

A CMOS pair, an NMOS of 5 um / 0.13 um (2 fingers) and a PMOS of 2 um / 0.13 um.
The NMOS sets the on-resistance at 0.2 V, and the PMOS only conducts near vdd.
In blk_tgate both ends are forced 1 mV apart, en and enb come from a kit buffer
and inverter, and the capacitance is read at 1 MHz with the far end floating.
The leakage is taken with the gate off and the full supply across it.

================ ======= ======== ======= =============== ==============
Figure           tt      slow     fast    fast at 1.08 V  slow at 85 C
================ ======= ======== ======= =============== ==============
ron_ohm (0.2 V)  189     304      163     238             310
ron_high_ohm     1349    1463     1140    1054            1618
cap_ff           15.1    14.9     15.3    15.1            14.9
leak_na          0.05    0.0001   3.6     3.6             0.06
================ ======= ======== ======= =============== ==============

The worst on-resistance at 0.2 V is 310 Ohm (ss, 1.08 V, 85 C), against the
500 Ohm budgeted for the noise. ron_high_ohm is at 1.0 V, where the NMOS half
is nearly off.

Trim reference (mpd_midrail)
----------------------------

The block keeps its first name, but it no longer divides the supply: it
passes vref, the level at which the channel's output rests, to the latch's
reference input, so that the trim search nulls the offset with the op-amp's
output where it rests at every corner and supply (doc/design.rst, Trim). It
divided vdd by two and then by four before; a reference that follows vdd
left a shift that differed from corner to corner
(doc/failures/trim_mean_after_netlist_change.rst). An NMOS switch (1 um /
0.5 um, a few kOhm at 0.2 V) closes while en is high, and one rppd unit of
about 200 kOhm with four cap_cmim units of 26 um x 26 um to vss filters the
latch's kickback, a 0.8 us time constant. A kit inverter inside makes enb.
While disabled, a small NMOS pulls mid to vss, which keeps the latch input
defined; the switch is then open, so vref carries only its leakage. The
block draws no current from vdd but its inverter's leakage.

In blk_midrail, en rises at 20 us through a kit buffer, vref comes through
100 Ohm, and the trim latch (mpd_latch) is clocked at 10 kHz throughout with
mid on its inn input and vref on inp. The error is read just before an
evaluating edge, 99 us after en rose.

================ ======= ======= =======
Figure           tt      slow    fast
================ ======= ======= =======
mid_err_mv       -0.01   0.00    -0.62
settle_us        4.3     5.6     4.2
kick_mv          1.0     0.3     2.6
idd_on_ua        0.00    0.00    0.00
idd_off_na       0.18    0.01    2.78
================ ======= ======= =======

These are from ``signoff sim signoff/mpd_tia.toml blk_midrail --corner
tt,slow,fast`` on the schematic. The crossing corners are in
doc/crossings.rst (Trim reference at vref): mid_err_mv from -0.76 to 0.00
and settle_us from 3.4 to 7.5.
settle_us is the time to come within 1 mV of vref. kick_mv is the largest
excursion after a latch edge. At fast, 85 C, the leakage of the pull-down
through the 200 kOhm resistor holds mid 0.62 mV below vref. Either error only
shifts the trim search's trip point at the op-amp output, so it reaches the
input divided by the open-loop gain (under 0.5 uV).

Trim DAC (mpd_trim_dac)
-----------------------

The DAC is 64 copies of one unit cell. Each cell is a PMOS current source from
vbp (0.5 um / 8.13 um) with two PMOS steering switches (0.5 um / 0.3 um) to its
two outputs. Bit k has 2^k cells, steered to ld_a while the bit is high and to
ld_b while it is low. The half-step cell is one more unit cell, which steers
into ld_b while half is high and into vss otherwise. A code step moves two
unit currents from one side to the other, so one unit is half a step. It has
been a whole unit into ld_a and two unit sources in series into ld_b before
(doc/failures/trim_half_step_sign.rst, doc/failures/trim_residual_centring.rst,
doc/failures/trim_mean_after_netlist_change.rst). Kit inverters (sg13g2_inv_1) inside the DAC make the
complements. The netlist is generated by scripts/gen_trim_dac.py. The unit length sets
54 nA at tt. It was first 8.45 um (52 nA at tt), which left the step at 90.8 nA
against the row's 94 nA at ss, 85 C and 1.08 V. The process spread of the unit
against the short bias reference is 21 % from that crossing to fast, inside the
row's 22 % window, so 8.13 um centres the step in it with 0.4 % to spare at both
ends.

With both bits and half in offset binary, the output difference is

    I(ld_a) - I(ld_b) = (2 code - 63 - half / 2) Iunit

so one code step is 2 Iunit and the half cell is a quarter of a step.

In blk_dac, the DAC is fed from mpd_bias, ld_a and ld_b are held at 0.3 V, and
the code goes through kit buffers and is swept over all 64 values in one dc
analysis.

The table below is from the crossing configuration, which adds the crossings
to the three corners: `signoff sim crossings/mpd_tia_crossings.toml blk_dac
--corner tt,slow,fast,ff_hot_low,ss_hot_low,ff_wcs,ss_bcs -j 2` (schematic).
ff_wcs and ss_bcs give the same figures as fast and slow, because the block
holds no passives.

================ ======= ======= ======= ============ ============
Figure           tt      slow    fast    ff_hot_low   ss_hot_low
================ ======= ======= ======= ============ ============
iunit_na         54.13   52.66   57.28   56.99        47.20
step_na          108.25  105.32  114.55  113.97       94.39
diff_code0_na    -3422   -3330   -3622   -3603        -2984
diff_code63_na   3422    3330    3622    3603         2984
half_step_lsb    0.50    0.50    0.50    0.50         0.50
min_step_lsb     1.00    1.00    1.00    1.00         1.00
idd_ua           3.46    3.37    3.69    3.66         3.02
================ ======= ======= ======= ============ ============

Without mismatch the DNL is below 1e-5 LSB at every corner. On two mismatch
samples (`signoff sim signoff/mpd_tia.toml blk_dac --corner tt,slow,fast
--samples 2`), the DNL at the major carry (code 31 to 32) lies between -0.11 and
-0.02 LSB, the largest DNL of any step is 0.11 LSB and the smallest step
0.89 LSB, at tt, slow and fast. The DAC is therefore monotonic at all three
corners. With the first 8.45 um unit, moving ld_a and ld_b together from 0.25 V to 0.6 V changed iunit_na by
0.2 % at the slow corner.

Release delay (mpd_delay)
-------------------------

When the channel wakes with light on the photodiode, the summing node and the
range switch must stay held until the bias, the output stage and the overload
clamp are up. mpd_delay raises release 1 to 2 us after enable rises and drops
it as soon as enable falls, and hold is its complement. A threshold on vbp
cannot tell when the bias is valid, because settled vbp runs from 0.55 V
(slow) to 0.94 V (fast), and the trim clock is stopped in operation. We
therefore time the delay from the bias current itself.

======= ========= ==============================================================
Port    Direction Function
======= ========= ==============================================================
enable  in        high while the channel is on (enable_int of mpd_modes)
vbp     in        bias line of mpd_bias, held at vdd while enable is low
release out       rises 1 to 2 us after enable, falls within a gate delay of it
hold    out       complement of release
======= ========= ==============================================================

Five PMOS devices in series, each one finger (4.85 um / 0.5 um) of the bias
reference, have their gates on vbp and charge the ramp node with a tenth of
ibias, about 1 uA. Two cap_cmim of 26.8 um x 26.8 um (2.16 pF) hold the ramp,
and an NMOS reset switch empties them while enable is low. Because vbp sits at
vdd in power-down, the source is off at the same time, so nothing flows from
vdd. The bias start-up lies inside the delay, since the ramp only starts once
vbp has come down.

The ramp is read by an inverter of our own, three 0.3 um NMOS and three
0.45 um PMOS in series at the kit inverter's ratio. It trips at vdd/2 within
2 % at every corner, as sg13g2_inv_1 does, but draws at most about 5 uA at
ff and 85 C while the ramp passes slowly through its trip point, where
sg13g2_inv_1 would draw 45 uA (scratch DC sweeps, schematic). Once the reader's
output det starts to fall, a PMOS pair pulls the ramp to vdd, so det crosses
the input window of the kit NOR in about 10 ns. The pair is cut by enb in
power-down so that the reset switch never fights it. The NOR combines det with
enb, so release falls within a gate delay of enable whatever the ramp is
doing, and a kit inverter makes hold. Once release is high, the ramp sits at
vdd and the source has no voltage across it, so only leakage remains.

============= ==================== ========================================
Device        W / L (um)           Reason
============= ==================== ========================================
xs0 to xs4    4.85 / 0.5, series   one reference finger each, ibias / 10
xc0, xc1      26.8 x 26.8 cmim     2.16 pF, centres the delay in 1 to 2 us
xrs           1 / 0.5              empties the ramp in about 30 ns
xrn0 to xrn2  0.3 / 0.13, series   trips at vdd/2 with little crossover
xrp0 to xrp2  0.45 / 0.13, series  1.5 times the NMOS, as in sg13g2_inv_1
xfe, xfb      0.5 / 0.13           lift the ramp to vdd in about 30 ns
============= ==================== ========================================

Spread by hand
~~~~~~~~~~~~~~

The delay is the bias start-up tb (about 0.1 us) plus C Vtrip / I.

=============== ================= ===========================================
Factor          Range             Cause
=============== ================= ===========================================
I               1 uA within 5 %   ratio of like devices on vbp, so process
                                  moves it only through short-channel effects
C               1.95 to 2.38 pF   cap_cmim at bcs and wcs (0.9 and 1.1)
Vtrip           0.54 to 0.66 V    vdd/2 at 1.08 and 1.32 V
=============== ================= ===========================================

At the main corners the supply and the capacitor partly cancel, since slow
pairs 1.08 V with wcs capacitors and fast pairs 1.32 V with bcs capacitors.
The crossings do not. The shortest case is 1.08 V with bcs capacitors
(ff_hot_low, ss_bcs), 0.1 + 1.95 x 0.54 = 1.15 us, and the longest is 1.32 V
with wcs capacitors (ff_wcs), 0.1 + 2.38 x 0.66 = 1.67 us, a ratio of 1.45
inside the window's 2. With the current's 5 % the estimate runs from 1.1 to
1.75 us. The other ways were estimated the same way and are no better:

- An RC on rppd read at vdd/2 loses the supply, but rppd and cap_cmim go to
  bcs or wcs together at every corner, so the passives alone spread by 1.49,
  and about 2 MOhm of rppd is needed with 1 pF.
- A trip point set by a Vgs at a copy of ibias moves from 0.38 V (fast) to
  0.53 V (slow), in the same direction as the capacitor at both corners, for
  a spread near 1.7.
- A MOS gate capacitor follows the oxide (4 %) instead of the MIM corner, but
  in power-down it holds the full supply across its oxide and draws gate
  current.

Testbench and results
~~~~~~~~~~~~~~~~~~~~~

In blk_delay, enable comes through a kit buffer from a 5 ns edge behind
1 kOhm and drives an mpd_bias fed with 10 uA, so that vbp's own start-up lies
inside the measured delay. vbp carries the PMOS gates that it drives in the
channel (op-amp, clamp and DAC). release and hold each carry two 12 um and one
20 um NMOS gate (L = 0.13 um) and two kit inputs. mpd_delay has its own supply
branch, so the bias block's current is not counted. enable rises at 5 us,
falls at 10 us and rises again at 12 us, so the second wake-up follows a
power-down of only 2 us.

- ``delay_us``: enable rise to release rise at vdd/2, the longer of the two
  wake-ups;
- ``reset_ns``: enable fall to release fall;
- ``idd_off_na``: mean supply current with enable low, before the first wake-up;
- ``idd_settled_na``: mean supply current once release is high;
- ``idd_peak_ua``: highest supply current from 50 ns after enable to 10 ns
  before release;
- ``edge_charge_pc``: charge drawn by the snap and the output edges, from 10 ns
  before to 190 ns after release;
- ``vbp_settle_us``: time after enable at which vbp comes within 1 mV and
  stays there.

Every time measured starts at -1, and a figure is printed only when all of
its measures have replaced their starting values.

The figures below come from the schematic, with ``signoff sim
build/h2/delay.toml blk_delay --corner tt,slow,fast -j 2 --out build/h2/run``
and the same command with ``--corner ff_hot_low,ss_hot_low,ss_bcs,ff_wcs``.
build/h2/delay.toml lists mpd_bias and mpd_delay, this bench, the three
corners of signoff/mpd_tia.limits.toml and the four crossings of
crossings/mpd_tia_crossings.toml.

================ ====== ====== ====== ========== ========== ====== ======
Figure           tt     slow   fast   ff_hot_low ss_hot_low ss_bcs ff_wcs
================ ====== ====== ====== ========== ========== ====== ======
delay_us         1.500  1.629  1.401  1.200      1.507      1.361  1.686
second wake (us) 1.498  1.625  1.400  1.200      1.506      1.356  1.686
reset_ns         0.32   0.49   0.24   0.32       0.49       0.48   0.24
idd_off_na       2.03   0.16   24.6   10.2       0.45       0.16   24.6
idd_settled_na   2.11   0.15   42.6   27.2       1.10       0.15   42.6
idd_peak_ua      3.33   1.99   8.60   3.69       1.82       1.78   9.16
edge_charge_pc   1.47   1.32   1.63   1.25       1.37       1.10   1.95
vbp_settle_us    0.20   0.18   0.21   0.21       0.21       0.18   0.21
================ ====== ====== ====== ========== ========== ====== ======

The delay runs from 1.20 us (ff_hot_low) to 1.69 us (ff_wcs), close to the
estimate, which leaves 20 % to the lower limit and 16 % to the upper one. The
second wake-up is within 5 ns of the first, so 2 us of power-down resets the
block fully. With eight mismatch samples (``--samples 8`` with the same
configuration) the delay spread from 1.43 to 1.54 us at tt, 1.15 to 1.23 us at
ff_hot_low and 1.61 to 1.72 us at ff_wcs. In the bench vbp settles in 0.18 to
0.21 us, against 0.26 us at tt in the channel, so the delay in the channel
should be a few tens of ns longer.

The supply current with enable low and after the release is leakage. Most of
it at tt is the gate current of the loads, and without them (a scratch run of
the same bench, schematic) idd_off_na is 0.42 at tt and 8.3 at fast, and
idd_settled_na 0.50 and 26.2. idd_peak_ua is the 1 uA of the ramp plus the
reader at its trip point and the start of the snap. In a scratch run with the
reader and the NOR on supply branches of their own (schematic), the reader
drew at most 5.3 uA at fast and more than 1 uA for 0.37 us, while the NOR drew
more than 1 uA for 11 to 16 ns at tt, slow and fast, its peak of 80 uA at fast
being mostly the charge of release and its loads. Most of edge_charge_pc is
the snap lifting 2.16 pF from vdd/2 to vdd.
