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
