Design notes
============

The channel is a shunt-feedback transimpedance amplifier. A two-stage Miller
op-amp holds the photodiode's cathode, the summing node, at vref (0.2 V), and
the photocurrent flows out of it through Rf (25 kOhm rppd) so that the output
is 0.2 V + Rf x Ipd. Cf (2 pF cap_cmim) across Rf sets the bandwidth. The
op-amp senses the summing node through a transmission gate. For trim a second
gate moves the sensing gate to vref, the loop opens, a StrongARM latch reads
the output against mid-rail, and the logic searches the 6-bit code of a
current DAC that injects into the first-stage loads.

Every figure in these notes comes from the schematic. Each names the run that
made it. ``signoff sim signoff/mpd_tia.toml BENCH`` is written as ``sim BENCH``,
and the configuration's full run as ``signoff run``.

Op-amp
------

The input pair M1/M2 is PMOS, because its inputs sit at 0.2 V. Each device is
240 um / 1 um in 24 fingers of 10 um and carries 17.5 uA, so it runs in weak
inversion with gm/Id near 25 at 27 C. The wells are tied to vdd, which raises
|Vthp| through the body effect and lifts the tail node. The first-stage loads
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
     - loads at gm/Id near 16, as far as the cascode leaves room
   * - Mc3, Mc4
     - 48 / 1
     - 17.5 uA
     - weak-inversion cascode, about 5 dB of first-stage gain
   * - M6
     - 60 / 0.5
     - 200 uA
     - gm/Id near 15, saturated at out = 0.2 V
   * - M7
     - 200 / 0.5
     - 200 uA
     - output source from vbp

Headroom of the input pair and loads
------------------------------------

With the inputs at 0.2 V the source node of the pair is at 0.2 V + Vsg1. M1
saturates while Vsd1 >= 4Ut + 10 mV, that is 90 mV at -40 C and 133 mV at
85 C. Vd1 is the mirror's input, Vgs3, so the loads' overdrive spends the
pair's headroom. A second limit comes from the cascode. Under the first
stage's output (ld_b) sit M4 and Mc4, and both must stay saturated, so Vgs6
must exceed Vdsat4 + Vdsat,c4. Vgs6 falls when M6 is made wider for a lower
saturation voltage, and the loads' saturation voltage rises with their
overdrive.

We ran the DC operating point of the whole channel at rest at the four points
that the review asked for, and at tt, with ``sim headroom --schematic`` at
``--corner slow`` (ss, -40 C, 1.08 V), ``--corner slow --at temp=85``,
``--corner fast --at vdd=1.08 --at temp=-40`` and ``--corner fast --at
vdd=1.08``. Voltages are in V.

.. list-table:: Operating point at rest (sim headroom, schematic)
   :header-rows: 1

   * - Point
     - Vsd1
     - 4Ut + 10 mV
     - Vsd5 (tail)
     - Vds cascode / Vdsat
     - Vgs6
     - Vdsat6
     - gm1 (uS)
     - gm3/gm1
   * - tt, 27 C, 1.2 V
     - 0.368
     - 0.113
     - 0.560
     - 0.206 / 0.119
     - 0.350
     - 0.149
     - 449
     - 0.66
   * - ss, -40 C, 1.08 V
     - 0.360
     - 0.090
     - 0.385
     - 0.315 / 0.093
     - 0.429
     - 0.122
     - 531
     - 0.67
   * - ss, 85 C, 1.08 V
     - 0.353
     - 0.133
     - 0.450
     - 0.202 / 0.139
     - 0.370
     - 0.172
     - 379
     - 0.64
   * - ff, -40 C, 1.08 V
     - 0.346
     - 0.090
     - 0.467
     - 0.217 / 0.096
     - 0.335
     - 0.123
     - 544
     - 0.70
   * - ff, 85 C, 1.08 V
     - 0.339
     - 0.133
     - 0.532
     - 0.105 / 0.142
     - 0.274
     - 0.172
     - 388
     - 0.65

The input pair keeps at least 0.20 V above its limit at every point, because
the long-L NMOS loads have a low threshold (Vgs3 of 0.21 to 0.34 V) and the
pair's body effect lifts its source. In this kit the pair's headroom does not
bind. What binds is the cascode under ld_b at ff, 85 C and 1.08 V, where Vgs6
is only 0.27 V and the cascode has 0.105 V against a Vdsat of 0.142 V. This
is the hot case that the review expected to bind, though through the cascode
rather than through M1. The loads therefore run at gm/Id near 16, and the
ratio gm3/gm1 that remains is 0.64 to 0.70, inside the 0.5 to 0.8 that the
plan expected. The tail keeps 0.385 V at slow and cold.

The loads are cascoded because the kit's NMOS gain at low Vds is low
(doc/failures/opamp_gain_plain_loads.rst). Without the cascode the first
stage gave about 36 dB.

Open-loop gain and stability
----------------------------

The loop bench holds the op-amp's output at 0.2 V and at vdd/2 with a DC-only
path and reads the gain (``sim loop``). The first cut reaches 67.3 dB at tt and
63.7 dB at fast with the output at 0.2 V, and 66.1 to 71.0 dB at mid-rail. The
first stage gives about 41 to 44 dB and M6 at Vds = 0.2 V about 23 dB. This is
below the 70 dB that the trim budget asks for, and the project row opamp_gain
is pending (doc/failures/opamp_open_loop_gain.rst).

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
LSB (about +-7.9 mV at tt). While trim_en is high the half-step cell adds one
unit into ld_b, -0.5 LSB, and the search, which truncates, then rounds.

The search nulls the offset with the output at mid-rail, while the channel
rests at 0.2 V. With 64 to 67 dB of gain the difference adds a positive shift
of about 0.2 mV to every trimmed offset. In ``signoff run`` the trimmed offsets
lie between 0.01 and 0.38 mV over 30 samples at each corner, so the row is met
with little margin at fast. A gain of 70 dB would halve the shift.

Noise budget
------------

The budget is taken at the fast corner (85 C, Rf = 22.7 kOhm at bcs) with
Cpd = 3 pF, from 1 kHz to 2 MHz. Any voltage noise en in series with the
sensing gate reaches the input as en x |1/Rf + j 2 pi f Ct|, where Ct is Cpd +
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
