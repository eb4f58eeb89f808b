Slew boost limited by its own tail
==================================

What failed
-----------

The first slew boost was a second PMOS pair on sum, equal in size, its vref
side mirrored 27 times onto the gate of a boost follower, with a 1 pF
cap_cmim on its tail to feed the first nanoseconds. A 5 ns step from full
scale to 1 mA in the low range at tt with 3 pF still took sum to -0.387 V
(scratch copy of the step deck, extracted core), and out stayed below full
scale for 17 ns.

Cause
-----

Two things. The boost gate could rise only to the tail node, which fell as
the tail capacitor discharged, so the follower's Vgs stopped near 0.5 V.
And the tail capacitor held the vref side on as well, so the 27-times
mirror kept pulling the gate down until sum was 0.25 V below the intended
trip point.

Fix
---

The comparator became a pair skewed in width (1:27, 1:1 mirror), whose vref
side keeps its rest current while the tail capacitor holds, and it no
longer drives the follower. A second stage switches a 50 uA replica current
from vbp onto the boost follower's gate, so the gate is set from vdd and
not from the tail. With a 0.13 um pair the step to 1 mA stops sum above
-0.17 V at every corner and range (``signoff sim signoff/mpd_tia.toml step
--corner tt,slow,fast``).
