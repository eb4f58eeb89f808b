Op-amp gain with plain mirror loads
===================================

What failed
-----------

The first op-amp had a plain NMOS mirror (45 um / 4 um) under the input pair
and M6 at 75 um / 0.5 um. Its open-loop DC gain, read with the output held at
0.2 V by a DC-only feedback path, was 59 dB at tt and 56 dB at ff and 85 C,
against the 70 dB that the trim residual needs. These were runs of the
op-amp alone on a development deck, schematic.

Cause
-----

The kit's NMOS devices have a low intrinsic gain. At Vds = 0.2 V, gm/gds is
about 20 at L = 0.5 um and only 30 to 36 at L = 4 um, even in weak inversion.
The first stage gave about 36 dB, limited by the load's gds (5.7 uS against
2.1 uS for the input device), and M6 at 0.2 V gave 20 to 24 dB.

Fix
---

The loads became a low-voltage cascode mirror (xmc3, xmc4 in weak inversion,
biased from a replica stack), which brought the first stage to about 41 dB.
The cascode must fit between vss and Vgs6, so M6 could not be made much wider,
and the loads run at gm/Id near 16. The gain is now 62 to 66 dB at out = 0.2 V
and 65 to 69 dB at mid-rail. This is still short of 70 dB, and the row
opamp_gain stays pending.
