Op-amp open-loop gain below 70 dB
=================================

What failed
-----------

The trim residual budget needs an open-loop gain of at least 70 dB with the output anywhere from
0.2 V to mid-rail, at every corner. The loop bench (schematic, 3 pF) measured the gains below. The first-stage gain,
\|v(ld_b)/v(inn)\| at 1 Hz, was read from a copy of the same deck with ld_b saved.

.. list-table::
   :header-rows: 1

   * - Corner
     - a0_rest_db (out at 0.2 V)
     - a0_mid_db (out at vdd/2)
     - First stage at 0.2 V
   * - tt
     - 67.3
     - 71.0
     - 43.7
   * - slow
     - 67.6
     - 70.4
     - 43.1
   * - fast
     - 63.7
     - 66.1
     - 41.4

The gain is short with the output at 0.2 V at every corner and at both output levels at the fast
corner. The project row opamp_gain reads a0_db, and the shortfall also shows up in the trim
residual (offset_trimmed), which adds (vdd/2 - 0.2 V)/A0. That is about 0.30 mV at 63.7 dB at the
fast corner, against 0.15 mV in the budget.

Cause
-----

The first stage gives about 41 to 44 dB at 0.2 V. At tt the cascoded loads put about 2 MOhm
at ld_b, and the input device's own 0.5 MOhm then sets the gain. At ff and 85 C the cascode
leaves saturation, because Vgs6 is only 0.27 V there (the headroom table in doc/design.rst). The
second stage gives about 23 dB: M6 has 0.2 V across it, and its gds (195 uS at 200 uA) is ten
times that of M7, so a longer M7 would not help.

Attempts
--------

All on the loop bench at tt, slow and fast, 3 pF, schematic (``signoff sim signoff/mpd_tia.toml
loop`` on working copies of the op-amp):

#. Plain loads, doc/failures/opamp_gain_plain_loads.rst: 56 dB at fast.
#. Cascoded loads (the first cut): 63.7 dB at fast, 67.3 dB at tt.
#. Loads and cascodes twice as wide, for a lower saturation voltage under ld_b: 63.4 dB at fast,
   67.8 dB at tt.
#. M6 at 50 um instead of 60 um, for a higher Vgs6: 63.9 dB at fast, 66.7 dB at tt.

The saturation-margin attempts (doc/failures/opamp_saturation_margin.rst) were run on the same
loop bench, with 3 pF, on working copies under build/h1 (``signoff sim build/h1/h1.toml loop
--corner C``). a0_db at tt, slow and fast:

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - slow
     - fast
   * - M6 at 45 um / 0.13 um
     - 57.5
     - 57.8
     - 57.7
   * - stacked-diode mirror
     - 66.3
     - 57.6
     - 62.3
   * - level shifts into the mirror gate and into M6, cascodes saturated
     - 58.0
     - 57.2
     - 57.4

The last one is the telling case. With every device of the load stack saturated at fast, the
gain fell rather than rose, because the first-stage output moved up by the shift and M2's Vsd
fell from 0.30 V to about 0.18 V. The input device's output resistance, not the cascode, sets
the first stage, and a saturated cascode buys nothing once M2 nears its own vdss. With the
shift cut to about 30 mV (M2 within 25 mV of its first-cut margin) the gain at fast was
61.1 dB, still below the first cut, so the added sinks and resistors also cost about 2.5 dB.
An input pair of 240 um / 2 um in the level-shifted design raised the gain by only 1.3 dB
(59.2 dB at tt, 58.7 dB at fast) and took the phase margin at fast with 3 pF to 50.5 degrees.

At the crossing corners the first cut gives 63.1 dB (ff, 85 C, 1.08 V), 64.6 dB (ss, 85 C,
1.08 V, wcs), 67.6 dB (ss with bcs passives) and 63.7 dB (ff with wcs passives), from ``make
crossings`` (doc/crossings.rst).

Fix
---

None yet. The row stays in signoff/pending with 63.7 dB. The gain needs more output resistance
on the input-device side of the first stage (a cascode on the pair, which needs headroom that
the tail does not have at ff and 85 C) and a second stage that does not rest an NMOS common
source at 0.2 V.
