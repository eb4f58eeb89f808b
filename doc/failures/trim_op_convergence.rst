Trim bench operating points that did not converge
=================================================

What failed
-----------

In four trial runs of the trim bench with 30 mismatch samples at tt, slow
and fast (``signoff sim signoff/mpd_tia.toml trim --corner tt,slow,fast
--samples 30``, 90 decks a run), three runs each lost one deck: one op
failed dynamic and true gmin stepping, source stepping and then the
transient op ("Transient op failed, timestep too small"), so the deck gave
no figures and every row of the bench read "not measured". The decks were
fast sample 29 (extracted core, trim reference at vdd/6, the op at code 0),
slow sample 7 (schematic core, a half-step cell of 0.76 of a unit) and slow
sample 14 (schematic core, the tree as it stands, the trimmed op read in the
high range). The runs in CI had gone through on the draws they had.

Cause
-----

Every op of the deck starts from zero. Its first Newton run of 100
iterations failed on every op of every deck that was looked at, and gmin
stepping then found the point, about 470 iterations an op. On these three
draws that stepping failed, and the transient op that ngspice tries last
took 100 ns steps over 10 us, its defaults, and stopped. The device that
stopped the stepping was not found.

Fix
---

The deck sets ``optran 0 1 1 10n 200u 0``: no first Newton run, then gmin
stepping, source stepping, and last a transient op with 10 ns steps over
200 us. With the first Newton run left out, gmin stepping carried the first
two decks through; the third went through on the transient op (0.033 mV
trimmed in the high range). On tt sample 1 the figures are the same within 10 nV and the
deck takes 12.8 s of CPU instead of 16.9 s.
