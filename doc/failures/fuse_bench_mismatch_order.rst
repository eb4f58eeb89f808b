Fuse bench drew another mismatch sample
=======================================

What failed
-----------

The first fuse bench wrote its own channel deck with the clock, the logic's
bridges and buffers ahead of the channel. At tt, sample 2 gave -0.61 mV with
the code 28 that the operating-point search had found, where the search's own
deck gave -0.107 mV at the same code. A 1 ms transient showed the offset flat
from 100 us on, so settling was not the cause.

Cause
-----

Each mismatch parameter is drawn when its instance is expanded, in the order
of the deck. Different kit cells ahead of the channel shift every draw, so the
transient ran a different sample from the search.

Fix
---

The fuse deck takes the instance lines of benches/trim.py unchanged and in its
order, and replaces only the sources of the code and trim_en by the logic's
bridges and the supplies by ramps. Cells that only the fuse deck has come
after the channel. Both samples then agree with the search to 0.1 uV.
tests/test_fuse.py holds the instance order to trim.py's.
