Op-amp open-loop gain below 70 dB
=================================

What failed
-----------

The trim residual budget needs an open-loop gain of at least 70 dB with the output anywhere from
0.2 V to mid-rail, at every corner. The loop bench (schematic, 3 pF) measured the gains below. The first-stage gain,
|v(ld_b)/v(inn)| at 1 Hz, was read from a copy of the same deck with ld_b saved.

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
corner. No locked row reads a0_db, so the shortfall shows up only through the trim residual
(offset_trimmed), which adds (vdd/2 - 0.2 V)/A0. That is about 0.30 mV at 63.7 dB at the fast
corner, against 0.15 mV in the budget.

Cause
-----

The first stage gives only about 43 dB at 0.2 V. Its NMOS loads are cascoded but the PMOS input
pair (L = 1 um) is not, so the pair's own output resistance sets the gain at ld_b. The second
stage gives about 24 dB at 0.2 V (22 dB at the fast corner), because M6 and M7 both have
L = 0.5 um and M6 has only about 0.2 V across it. Both stages lose gain hot.

Fix
---

The cascoded loads of opamp_gain_plain_loads.rst already raised the first stage. The rest is not
yet made, because it belongs to mpd_opamp. The levers are a longer M7 (the second stage's
output resistance at the same current) and a longer input pair, each traded against headroom at
85 C and the second pole. The loop bench reports a0_rest_db, a0_mid_db and a0_db at every corner
to cover the fix.
