Fuse code taken only on a clock edge
====================================

What failed
-----------

The first trim logic loaded fuse_code into its code register on a rising clk
edge while fuse_load was high. After power-up the trim clock is stopped, so a
fuse load left code 100000 on the DAC. With the old logic compiled into a copy
of the project, `signoff sim signoff/mpd_tia.toml fuse --corner tt --samples 2`
gave pin_code 32 and 0.47 and 0.83 mV of offset (extracted core), against the
0.4 mV limit, and ``--corner fast`` gave 0.85 and 1.23 mV. These are the
untrimmed offsets of the two samples.

Cause
-----

Every register of the logic sits on the one trim clock, and the fuse path was
written as a synchronous load only.

Fix
---

fuse_load now drives the code pins through a mux from fuse_code, holds trim_en
and done low, and is still taken into the code register by any rising edge
while it is high. The same runs on the new logic, still with the first
8.45 um DAC unit, gave the sample's own code on the pins and -0.107 to
-0.003 mV at tt and -0.155 to -0.001 mV at fast. The release run of
signoff/mpd_tia.toml, with the 8.13 um unit, gives -0.175 to -0.009 mV over
tt, slow and fast. The register stays on the one clock, and no set or reset
flop is needed.
