Op-amp fit of the model bench found no second pole
==================================================

What failed
-----------

The first run of ``signoff sim signoff/mpd_tia.toml model --corner tt``
(extracted core) stopped with "fit gives no second pole": the linear
least-squares (Levy) fit of A(s) returned a negative time constant for both
the second pole and the zero.

Cause
-----

Around its unity-gain frequency (21.9 MHz at tt) the loaded op-amp is almost
a pure integrator. The phase stays within 1.6 degrees of -90 up to 30 MHz,
then the magnitude rises above the integrator's before the phase falls
through -110 degrees at 100 MHz. One pole and one zero can't follow that,
and the unweighted linear fit settled on a pair in the right half-plane.

Fix
---

The second pole and the zero are now searched on a logarithmic grid, twice,
for the least complex log error from a fifth to five times the unity-gain
frequency, with both kept in the left half-plane. They come out as a close
pair (27.2 and 26.1 MHz at tt), so the model's op-amp is an integrator near
the crossing, and the model's bandwidth lies within 1.5 % of the
transistors' at every corner.
