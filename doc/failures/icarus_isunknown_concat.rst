Unknown check on a concatenation in Icarus
==========================================

What failed
-----------

The reset and fuse-load cases of tests/test_trim_sar.sv reported outputs
still unknown while code, done and trim_en all printed as 0 or 1.

Cause
-----

In Icarus 13, $isunknown({code, done, trim_en}) returned 1
for known values. The same call on a single vector returned 0.

Fix
---

The testbench compares every output bit with 0 and with 1 in turn. A copy of
the logic with code left unreset fails that check, so the check still catches
an unknown output.
