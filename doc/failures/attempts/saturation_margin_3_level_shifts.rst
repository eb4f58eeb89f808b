Saturation margin, attempt 3: level shifts into the mirror gate and M6
======================================================================

Change: ld_a drives the mirror gate and ld_b drives M6 each through an rppd resistor (1 um wide,
250 um and 163 um long) carrying 3 uA into an NMOS sink (20 um / 4 um) from a vbp-fed diode,
each resistor bypassed by about 1 pF of cap_cmim. The cascodes became 96 um / 1 um, the replica
xmb1 2 um / 1.35 um and M6 70 um / 0.5 um.

Run: ``signoff sim build/h1/h1.toml headroom --corner C``, ``loop`` and ``noise`` on a working
copy of the op-amp, schematic, tt, slow and fast.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - sat_margin_mv
     - 37.1
     - -3.1
     - 29.1
   * - a0_db
     - 58.0
     - 57.2
     - 57.4

This is the best figure, -3.1 mV, with M7 binding at slow and 28 uA and at least 26.4 mV on
every device of the load stack. The first-stage output sits 0.13 V higher, so M2's Vsd falls
from 0.30 V to about 0.18 V, its gds at tt rises from 2.3 uS to 6.0 uS and the gain drops to 57
to 58 dB at every corner. The trim shift would rise to about 0.6 mV and the phase margin at fast
with 3 pF falls to 57.8 degrees, so it was not kept.
