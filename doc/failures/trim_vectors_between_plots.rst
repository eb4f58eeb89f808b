Trim search lost its results between operating points
=====================================================

What failed
-----------

The first trim bench printed empty values for the untrimmed offset, the code
and the range ends, and a trimmed offset computed from a stale code.

Cause
-----

In ngspice's control language every op makes a new plot, and vectors made
with let belong to the plot that was current. After the next op they are
gone, and an echo of them prints nothing.

Fix
---

Values that must outlive an op are kept in shell variables (set name =
"$&vector") and read back as $name. The bench script fails when a figure is
empty or missing, which tests/test_trim_bench.py checks.
