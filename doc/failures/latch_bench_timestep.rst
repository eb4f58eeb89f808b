Latch decisions changing with the time step
===========================================

What failed
-----------

With a maximum time step of 1 us, blk_latch gave different decisions for two
evaluations at -1 mV with the same input and the same history, in one
mismatch sample at tt whose offset was -2.4 mV.

Cause
-----

The decision forms within about 1 ns of the clock edge. Long steps before
the edge leave the internal nodes with errors large enough to move a decision
that has 1.4 mV of margin.

Fix
---

The latch testbench limits the step to 20 ns. Both evaluations then agree, and
the offset search gave the same result as before. blk_sar_cosim keeps a 100 ns
step, because the ladder target lies half a step (about 9 mV) from either
code.

Later, with the trim reference at vref, the latch's inputs sit at 0.2 V and
its pair runs deep below threshold at ss and -40 C, where a decision takes
0.4 to 0.6 us. At the ss_bcs crossing (``signoff sim
crossings/mpd_tia_crossings.toml blk_latch --corner ss_bcs``) the bench then
stopped with "Timestep too small" on clk at 120.4 us, during the second
evaluation, and with 100 ps clock edges at 420.6 us. With chgtol at 1e-16 C,
as in the wake and supply benches, it runs through with no wrong decision
and the same offset (-0.054 mV) in 26 s.
