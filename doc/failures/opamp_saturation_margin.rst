Op-amp saturation margin below 30 mV
====================================

What failed
-----------

The row saturation_margin asks that every device of the op-amp that must stay
saturated (M1, M2, the tail M5, the loads M3 and M4, their cascodes Mc3 and
Mc4, M6 and M7) keeps Vds - Vdsat of at least 30 mV, at rest and with 28 uA
of photocurrent, at tt, slow and fast. Vdsat is the model's own vdss. The
headroom bench prints the least margin as sat_margin_mv. On the first cut
(``signoff sim signoff/mpd_tia.toml headroom --corner C``, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - sat_margin_mv
     - Binding device
     - Other devices under 30 mV
   * - tt
     - -3.6
     - M3 at 28 uA
     - M4, Mc3 (10.5)
   * - slow
     - -5.3
     - M3 at 28 uA
     - M4, M7 at 28 uA (-3.4)
   * - fast
     - -91.9
     - Mc3 at rest
     - M3, M4, Mc4 (-36.7 at rest, -75.1 at 28 uA), M6 (28.2)

Cause
-----

At ff and 85 C an NMOS of this kit has a vdss of at least 0.13 V (about
4.2 Ut) even in deep weak inversion, and 0.15 to 0.17 V at the gm/Id of 12 to
16 that keeps the loads near half the input gm. Its threshold falls with L, so
a device of 1 um or longer at that gm/Id has a Vgs only about 50 mV above its
own vdss. A single device at Vds = 0.2 V shows it (build/h1 device decks,
ff, 85 C):

.. list-table::
   :header-rows: 1

   * - L (um)
     - Id / W (uA/um)
     - Vgs (V)
     - vdss (V)
     - gm/Id
   * - 0.13
     - 3
     - 0.357
     - 0.160
     - 16.8
   * - 0.5
     - 3
     - 0.261
     - 0.167
     - 13.3
   * - 1
     - 1
     - 0.201
     - 0.155
     - 15.4
   * - 4
     - 0.5
     - 0.220
     - 0.173
     - 12.5

This sets three limits at the fast corner:

- The mirror's input side hangs Mc3 and M3 under Vgs3, because M3 is
  diode-connected through Mc3. Both saturated need Vgs3 >= vdss3 + vdss,c3 +
  60 mV, about 0.345 V. The long loads give 0.21 V, so Mc3 is 92 mV short.
- The output side hangs M4 and Mc4 under Vgs6, which needs the same 0.345 V at
  rest and at 28 uA. M6 must stay saturated at out = 0.2 V (vdss6 <= 0.17 V),
  which leaves Vgs6 at 0.275 V at rest and 0.232 V at 28 uA (60 um / 0.5 um).
  Only L = 0.13 um reaches 0.35 to 0.39 V, and its drain-induced shift drops
  Vgs6 by 58 mV between rest and full scale.
- The tail node sits at 0.2 V + Vsg1, 0.58 V. M2, Mc4 and M4 in series need
  0.13 + 0.135 + 0.15 V plus three margins, 0.505 V, which leaves 75 mV. The
  first stage's gain is set by M2's output resistance (doc/failures/
  opamp_open_loop_gain.rst), and that resistance falls fast as Vsd2 nears
  vdss2, so every millivolt given to the load stack is taken from the gain.

M7 is a separate limit. At slow and 28 uA the output is 0.2 V + 28 uA x
27.2 kOhm = 0.96 V on a 1.08 V supply, so M7 has 0.12 V. Its vdss is 0.123 V
at the inversion level of vbp (gm/Id near 14). A PMOS at -40 C keeps a vdss
of about 4 Ut, 80 to 90 mV, even in deep weak inversion. A lone PMOS at ss,
-40 C, 228 uA and Vsd = 0.12 V (L = 0.5 um, build/h1 device deck) gives a vdss
of 0.131 V at 200 um, 0.100 V at 800 um and 0.083 V at 12.8 mm, so 30 mV of
margin would need M7 about 2 mm wide on the output node, with a gate bias of
its own. At ss, 85 C and 1.08 V with wcs passives the output
reaches 0.98 V at 28 uA and M7 is 66 mV short, yet the transfer stays
linear there (0.0064 % of full scale, doc/crossings.rst).

Attempts
--------

Each was run on a working copy of the op-amp under build/h1 with a scratch
configuration that lists it in place of circuits/mpd_opamp.sp, otherwise the
same cells and benches (``signoff sim build/h1/h1.toml BENCH --corner C``),
schematic. Margins are the least over the devices and both points, a0 is
a0_db of the loop bench, PM is at fast with 3 pF, noise is in_rms_na at fast
with 3 pF.

.. list-table::
   :header-rows: 1

   * - Attempt
     - sat_margin_mv tt / slow / fast
     - a0_db tt / slow / fast
     - PM (deg)
     - Noise (nA)
   * - first cut
     - -3.6 / -5.3 / -91.9
     - 67.3 / 67.6 / 63.7
     - 64.4
     - 1.77
   * - 1, M6 at 45 um / 0.13 um
     - -3.5 / -5.2 / -92.1
     - 57.5 / 57.8 / 57.7
     - 65.9
     - not run
   * - 2, stacked-diode mirror
     - -68.4 / -79.5 / -101.5
     - 66.3 / 57.6 / 62.3
     - 62.7
     - 1.78
   * - 3, level shifts
     - 37.1 / -3.1 / 29.1
     - 58.0 / 57.2 / 57.4
     - 57.8
     - 1.87

#. M6 at 45 um / 0.13 um in six fingers, for its higher threshold. Vgs6 at
   fast rose to 0.393 V at rest and 0.334 V at 28 uA, but the input side is
   unchanged, so Mc3 still binds at -92 mV. The short M6 has a gm/gds near 10
   at Vds = 0.2 V and the gain fell by 6 to 10 dB.
#. A stacked-diode mirror (Mc3 and Mc4 gates on ld_a, M3 and M4 gates on x3),
   so that the mirror's input no longer has to fit under Vgs3. At fast Mc3 is
   saturated (33.7 mV), but x4 now sits at Vgs3 and Mc4 has -67 mV at rest. At
   slow, ld_a = Vgs3 + Vgs,c3 = 0.68 V and M1 leaves saturation (-79 mV).
#. Level shifts on both sides: ld_a drives the mirror gate g3 and ld_b drives
   M6 through an rppd resistor (1 um wide, 250 um and 163 um long) carrying
   3 uA into an NMOS sink (20 um / 4 um) from a vbp-fed diode, each resistor
   bypassed by about 1 pF of cap_cmim (26 um square) against the pole it
   forms with the gate it drives. The two sinks draw the same current, so the
   mirror stays balanced. The cascodes became 96 um / 1 um, the replica
   xmb1 2 um / 1.35 um, M6 70 um / 0.5 um. Every load-stack device then holds
   at least 26 mV (tt 37.1, slow 26.4 at M2, fast 29.1 at Mc4 with 28 uA), and
   M7 binds at slow (-3.1 mV). The first-stage output now sits 0.13 V higher,
   so M2's Vsd falls from 0.30 V to about 0.18 V, its gds at tt rises from
   2.3 uS to 6.0 uS (against about 0.4 uS for the cascoded load side), and the gain
   drops to 57 to 58 dB at every corner. The trim shift (vdd/2 - 0.2 V)/A0 would rise to about
   0.6 mV, more than the offset row allows, and the phase margin at fast with
   3 pF falls to 57.8 degrees.

Analysis
--------

In this two-stage topology with an NMOS common-source output resting at
0.2 V, the load stack and M2 share about 0.58 V at ff and 85 C, and the
stack alone needs 0.345 V of it. Putting the stack into saturation costs M2
the output resistance that gives the op-amp its gain. The level-shifted
design shows the stack can meet about 30 mV, but not while the gain and phase
margin hold. M7 at slow and full scale cannot reach 30 mV with any practical
size. A design that meets the row needs a different output stage (for
example one that does not rest an NMOS common source at 0.2 V) and a first
stage whose gain does not rest on M2's Vsd.

Fix
---

None. The first cut is kept, and the row stays pending with its best figure:
-3.1 mV (attempt 3, M7 at slow and 28 uA), with 26.4 mV on the load stack.
The kept design gives -3.6, -5.3 and -91.9 mV at tt, slow and fast.
