Logic reset lost through d_cosim
================================

What failed
-----------

In the fuse deck rst_n was low from time 0 and released at 30 us. With the old
trim logic, which holds 100000 after reset, the code pins read 0 at tt and
fast instead of 32.

Cause
-----

The registers never took their reset values. An input that is low from time 0
reaches the Icarus model through d_cosim without a falling edge, as far as this
run shows, so the asynchronous reset never fired. This was not traced further
into d_cosim.

Fix
---

rst_n rises for 2 us at 22 us and falls again before its release. The old
logic then shows 100000 on the pins, and the new logic is unchanged. Any deck
that resets the logic through d_cosim must give it a falling edge.
