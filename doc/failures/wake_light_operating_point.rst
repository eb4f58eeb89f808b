Wake bench with light losing its operating point at slow
========================================================

What failed
-----------

With the trim latch drawn and its wire loads (1 to 5 fF on five nodes)
taken out of circuits/mpd_latch.sp, ``.ci/run`` on a fresh clone ended with
SIGNOFF FAIL for mpd_tia: the wake bench with light on (benches/wake_light.sp)
at slow, 1.5 pF, low range, found no operating point. Dynamic and true gmin
stepping, source stepping and the transient op at its 100 ns default step
all failed, so wake_output and wake_sum had no value there, and the planted
fault fault_release_order could no longer be told from the design.

Cause
-----

Not found. The wire loads carry no current at DC, so the operating point
itself did not change, only the order of the matrix and with it the path
that the steppings took. The bench starts with enable low and the latch's
SR pair holding, and its first Newton run fails from the zero start, as the
trim bench's did (doc/failures/trim_op_convergence.rst).

Fix
---

Not made yet. The latch's drawing was taken back out of the tree, with its
wire loads restored, and the tree as it stands ran through ``.ci/run``.
The likely mend is the trim bench's: leave out the first Newton run and let
the transient op take 10 ns steps, then draw the latch again.
