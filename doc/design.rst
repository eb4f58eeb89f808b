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

The search nulls the offset with the output at mid-rail, while the channel
rests at 0.2 V. With 63 to 68 dB of gain the offset at rest reads higher by
(vdd/2 - 0.2 V)/A0, 0.17 mV at tt and 0.30 mV at fast, which is 0.7 to 1.1 LSB
and nearly the same in LSB at every corner. The search truncates, so its
residual spans one LSB. Each unit steered into ld_b while the search
runs moves every trimmed offset by about half a step upward, and a unit into
ld_a moves it down by the same. In the first cut the half-step cell put its
unit into ld_b, which added to the shift (trimmed offsets of 0.12 to
0.38 mV at fast). It now steers its unit into ld_a while trim_en is high,
which moves every trimmed offset down by one step against the first cut and
takes out most of the shift. The remaining offsets lie between -0.23 and
+0.09 mV at every corner and crossing. A second unit into ld_b was tried
first and went the wrong way (doc/failures/trim_half_step_sign.rst).

.. list-table:: Trimmed offset over 30 samples, mV (sim trim --samples 30, schematic)
   :header-rows: 1

   * - Corner
     - Half-step unit into ld_b (first cut)
     - Half-step unit into ld_a
     - trim_range margin
   * - tt
     - 0.02 to 0.25
     - -0.233 to 0.011
     - 6.08 to 7.25
   * - slow
     - 0.01 to 0.21
     - -0.185 to 0.017
     - 4.69 to 6.01
   * - fast
     - 0.12 to 0.38
     - -0.182 to 0.089
     - 7.09 to 8.43
   * - ff, 85 C, 1.08 V
     -
     - -0.218 to 0.049
     - 7.22 to 8.56
   * - ss, 85 C, 1.08 V, wcs
     -
     - -0.231 to 0.029
     - 6.17 to 7.51
   * - ss, bcs passives
     -
     - -0.185 to 0.017
     - 4.69 to 6.01
   * - ff, wcs passives
     -
     - -0.182 to 0.089
     - 7.09 to 8.43

Every sample lies within 0.25 mV. The first-cut column is from ``signoff
run``. The other runs are on the schematic and used a scratch configuration
that was signoff/mpd_tia.toml with mpd_feedback added to the trim bench's
cells, which the configured bench then lacked (``signoff sim
build/h1/h1.toml trim --corner C --samples 30 -j 2``, and the crossing
corners of doc/crossings.rst added to it). The unit cell and the 63 bit cells
are unchanged. With the list mended and the drawn core in the channel,
``signoff sim signoff/mpd_tia.toml trim --corner fast --samples 30`` gives
-0.166 to 0.095 mV on the extracted core.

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
