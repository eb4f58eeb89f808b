Latch repeating its last decision
=================================

What failed
-----------

The first mpd_latch drove the SR latch's NAND inputs straight from the
StrongARM outputs. In blk_latch at tt, q stayed at 1 through evaluations at
-10 mV and -1 mV, so the latch read more than 10 mV of offset in favour of
its previous decision.

Cause
-----

A NAND input's gate charge depends on the state of the gate's output and of
its other input. The two NANDs of the SR latch always hold opposite states, so
out_p and out_n carried unequal loads at the start of every evaluation, and
the imbalance followed q.

Fix
---

A kit buffer (sg13g2_buf_1) now sits between each StrongARM output and its
NAND input. Both buffers are in the same state during reset, so the outputs
see equal loads whatever q holds. blk_latch then decided -10, +10 and -10 mV
correctly at tt, slow and fast.
