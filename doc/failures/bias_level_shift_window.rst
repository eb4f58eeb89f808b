Bias mirror with a level-shift resistor
=======================================

What failed
-----------

The first mpd_bias was a wide-swing cascode mirror in one input branch. The
10 uA flowed through an rppd resistor between the cascode gates (at the ibias
pin) and the mirror gates, so the resistor drop set the Vds of the mirror
pair. At the fast corner (ff, 1.32 V, 85 C) the input cascode left saturation
(Vds 0.11 V less than its Vdsat) and the output branch copied 3 % too much.
A smaller resistor then starved the mirror pair at the slow corner.

Cause
-----

The drop must exceed the mirror's Vdsat plus the cascode's Vgs minus the
mirror's Vgs, and stay below the cascode's Vgs minus its own Vdsat. The window
between the two is roughly the mirror's Vgs less two saturation voltages.
Long-L sg13_lv_nmos devices sit at a Vgs near 0.27 V at ff and 85 C against
Vdsat of 0.15 V each, so the window closes. Shorter L raised Vdsat about as
much as Vgs and did not help (swept from L = 0.3 um to 2 um, blk_bias at slow
and fast).

Fix
---

The input branch is now a stacked pair of diodes (cascode over mirror), both
16 um / 2 um. The output cascode then needs vbp - Vgs(mirror) above its Vdsat,
which leaves 90 mV at the slow corner, and the mirror pair sees equal Vds by
construction. A separate cascode-bias branch was not used because it could
only be fed from vbp, which would make the block self-biased with a zero-current
state.
