Latch offset from kickback with a larger input pair
===================================================

What failed
-----------

To lower the random offset, the latch input pair was enlarged from 4/2 um to
8/4 um. Ten samples at tt with matched 10 kOhm and 2 pF sources took the
spread from 3.3 mV to 1.8 mV rms. With the channel's own source impedances in
blk_latch (50 kOhm and 2 pF at inp, 100 kOhm and 4 pF at inn) the offset
without mismatch rose to 9.2 mV and the common-mode kick to 50 mV.

Cause
-----

While clk is low the tail floats up to about one threshold below the inputs.
When clk rises it falls to vss and pulls both gates down through Cgs, which
grows with the gate area. The two inputs hold different capacitance, so the
kick differs between them at the moment of decision, and the difference reads
as offset.

Fix
---

The pair is back at 4/2 um, where the dynamic offset is 2.5 mV at tt and the
common-mode kick 14 mV. In trim the latch offset is divided by the op-amp's
open-loop gain, so the smaller total of random and dynamic offset was
preferred over the lower random offset alone.
