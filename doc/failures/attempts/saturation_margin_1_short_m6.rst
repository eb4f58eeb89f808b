Saturation margin, attempt 1: M6 at 0.13 um
===========================================

Change: M6 at 45 um / 0.13 um in six fingers in place of 60 um / 0.5 um, so that its higher
threshold lifts Vgs6 and the first stage's output side gets room for M4 and Mc4.

Run: ``signoff sim build/h1/h1.toml headroom --corner C`` and ``loop`` on a working copy of the
op-amp, schematic, tt, slow and fast.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - sat_margin_mv
     - -3.5
     - -5.2
     - -92.1
   * - a0_db
     - 57.5
     - 57.8
     - 57.7

Vgs6 at fast rose to 0.393 V at rest and 0.334 V at 28 uA, but the mirror's input side is
unchanged, so Mc3 still binds at -92 mV. The short M6 has a gm/gds near 10 at Vds = 0.2 V, and
the gain fell by 6 to 10 dB. Not kept. The analysis is in opamp_saturation_margin.rst.
