Model output toggling below its top swing in overload
=====================================================

What failed
-----------

With the tt parameter file made after the trim reference became vref,
``test_no_fold_back_with_the_tt_file[high]`` (tests/test_model_rn.py)
failed: held in overload after a 1 mA step in the high range, the model's
output toggled between its top swing (1.11743 V) and 3.9 mV below it on
every 1 ns step. The same test had passed with the previous file, whose fit
of the op-amp's poles and zero differed in the fifth digit.

Cause
-----

A held state's rate is zero, but its next value still comes out of the
step's matrix product, one unit of rounding below its limit. The check that
lets a held state go compared it with the limit exactly, so the first stage
was let go on the next step. Its rising slope then pulled the output down
through the op-amp's right-half-plane zero for one step, and the output was
clamped again on the step after. Which file showed it depended only on the
rounding.

Fix
---

The check takes the limit with 1 pV of slack (HELD_EPS in
rtl/mpd_channel_rn.sv). The test passes with the tt file, and the model's
other tests are unchanged.
