Clamp gate rested too high once both halves were mirrored
=========================================================

What failed
-----------

To let the clamp gate rise close to vdd, both halves of the level amplifier
were mirrored onto it (an NMOS then a PMOS mirror for the sum side, an NMOS
mirror for the vref side). With 2 um / 4 um and then 8 um / 2 um NMOS
mirrors the gate rested at 33 mV above vss at ff and 85 C with sum at vref,
against the 30 mV that keeps the follower's leakage in budget (scratch
operating point of the clamp with vbp from mpd_bias, fast corner).

Cause
-----

The push current was 0.55 uA where the pair's sum side carried 0.28 uA. The
NMOS mirror's output sits at 0.9 V against its diode's 0.16 V, and at these
sub-microampere currents the drain voltage roughly doubles the copy in this
kit.

Fix
---

Longer NMOS mirrors (32 um / 4 um, two fingers) and a PMOS mirror of 0.8
(1.25 um diode, 1 um output). The gate now rests at 14 mV at tt and 28 mV at
fast with sum at vref, and the level at 1 mA stays 67 to 75 mV below vref.
A 1:2 PMOS mirror gave 15 mV at rest but put the 1 mA level 97 mV below
vref, and a 1:1.5 mirror 84 mV, outside the 30 to 80 mV window.
