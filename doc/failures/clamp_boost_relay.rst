Slew boost pushed sum past its level after a small overload
===========================================================

What failed
-----------

A step from full scale to 3 times full scale in the low range at fast
overshot by 26 % with a 50 uA replica and the level amplifier's first
mirrors, and by 23 % with the trip point moved to a 1:16 skew (clamp_overshoot,
scratch runs of the step deck at 3 and 1.5 pF).

Cause
-----

The boost follower carries about 500 uA once the comparator trips, ten times
what a small overload needs. It lifted sum past the level, released, and
tripped again while the level amplifier was still slewing its gate, so sum
went up and down twice before the level loop took over.

Fix
---

The trip point stays at 1:27, three times the level amplifier's skew, so a
slow fall reaches it only after the level loop has moved, and the
comparator's pair went to L = 0.13 um, which carries more current on a fast
fall and trips within about a nanosecond. The overshoot is now at most 9.5 %
over every step, range and corner, and sum's lowest point after the 1 mA
step rose from -0.27 to -0.16 V.
