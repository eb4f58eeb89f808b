Saturation margin, attempt 2: stacked-diode mirror
==================================================

Change: the cascodes Mc3 and Mc4 take their gates from ld_a and the loads M3 and M4 from x3, so
that the mirror's input no longer has to fit under Vgs3.

Run: ``signoff sim build/h1/h1.toml headroom --corner C``, ``loop`` and ``noise`` on a working
copy of the op-amp, schematic, tt, slow and fast.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - sat_margin_mv
     - -68.4
     - -79.5
     - -101.5
   * - a0_db
     - 66.3
     - 57.6
     - 62.3

At fast Mc3 is saturated (33.7 mV), but x4 now sits at Vgs3 and Mc4 has -67 mV at rest. At slow,
ld_a = Vgs3 + Vgs,c3 = 0.68 V and M1 leaves saturation (-79 mV). Phase margin at fast with
3 pF was 62.7 degrees and the noise 1.78 nA. Not kept.
