Channel transient stopped at a clock edge
=========================================

What failed
-----------

In ``signoff run signoff/mpd_tia.toml --release``, after the DAC unit went to
8.13 um and rst_n got its falling edge, the channel bench stopped at tt on
mismatch sample 2 with "Timestep too small; time = 0.0007" (channel_gain and
channel_offset gave no value). The nominal run and sample 1 finished. The
same deck stopped at the same instant with trap integration, with 10 ns
clock edges, with 5 ns edges on the logic's output bridges and with gmin at
1e-11.

Cause
-----

0.7 ms is a rising edge of the trim clock, where the logic samples a vote
and the latch's clock falls. ngspice gave no cause ("cause unrecorded"),
which points at the step control around the event-driven logic rather than
at a device. This was not traced further.

Fix
---

The transient's largest step is 50 ns instead of 100 ns, so that the solver
never meets a clock edge after a long step. With it the deck ran through,
and the bench gave every figure at tt, slow and fast on two samples. A run
takes about twice as long.
