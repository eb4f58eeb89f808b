Release delay's snap stopped the wake-up transient
==================================================

What failed
-----------

The first release delay lifted its ramp to vdd from the reader's output
(det) as soon as det began to fall. In the channel's wake bench at tt
(``signoff sim signoff/mpd_tia.toml wake --corner tt``) ngspice stopped at
6.482 us, the moment det fell, with "Timestep too small" on node pd. The
block bench alone ran through at every corner.

Cause
-----

A loop closed round the reader alone regenerates within the reader's own
few femtofarads, which the solver failed to follow from a 20 ns step while
the rest of the channel sat still. The snap was the only change between a
run that stopped and one that went through.

Fix
---

The snap is driven from hold, after the NOR gate, so it closes only once
release has risen. The wake bench then ran through at tt, slow and fast,
and the delay moved by under 10 ns. The wake bench with light on still
stopped at tt with a 20 ns largest step on the same edge, so its largest
step is 10 ns.
