Trimmed offsets' mean off centre at slow and fast
=================================================

What failed
-----------

When the clamp's boost, the release delay and the latch's clock gate were
added ahead of the core in the channel's netlist, every sample's mismatch
draw changed, and offset_trimmed_mean read -0.0302 mV at slow against
-0.03 mV (-0.025 mV at tt, +0.027 mV at fast) in the release run of the
mode transients. The nominal trim had not moved.

Cause
-----

Two things. First, the mean of 30 samples is itself a random figure: the
trimmed offsets spread with a standard deviation of 0.055 to 0.08 mV, about
a step over the square root of 12, so the mean of 30 has one of 0.010 to
0.015 mV, and a centre within 0.01 mV of a limit fails often. The half-step
cell had been sized on one draw of 30 samples.

Second, the centre moved with the corner. The search nulls the offset with
the open-loop output at the trim reference, and the channel rests at vref
(0.2 V), so the trimmed offset carries (Vmid - 0.2 V)/A0. With the reference
at vdd/4 that is 43 uV at tt, 29 uV at slow (1.08 V) and 104 uV at fast
(1.32 V, where A0 is lowest), a spread between corners of 0.075 mV that no
fixed half step can centre.

Attempts
--------

Means of the trimmed offset in mV from ``signoff sim signoff/mpd_tia.toml
trim --corner tt,slow,fast --samples N``, extracted core unless marked.

.. list-table::
   :header-rows: 1

   * - Trim reference, half-step cell
     - N
     - tt
     - slow
     - fast
   * - vdd/4, two units in series (as landed)
     - 30
     - -0.025
     - -0.030
     - +0.027
   * - vdd/6, two units in series
     - 30
     - -0.073
     - -0.064
     - -0.058
   * - vdd/6, two units in series (schematic core)
     - 30
     - -0.065
     - -0.060
     - -0.081
   * - vdd/6, a unit over a 2.57 um device (schematic core)
     - 30
     - -0.032
     - -0.022
     - -0.023
   * - vdd/6, one unit (schematic core)
     - 30
     - -0.001
     - +0.005
     - +0.034
   * - vdd/6, one unit
     - 30
     - -0.006
     - -0.030
     - +0.027
   * - vdd/6, one unit
     - 100
     - +0.002
     - -0.018
     - +0.028
   * - vref, compared with out directly in the search deck, one unit
     - 100
     - +0.002
     - -0.012
     - +0.013
   * - vref through mpd_midrail, one unit (the design as it stands)
     - 30
     - -0.006
     - -0.024
     - +0.018

At vdd/6 the reference sits at the rest level only at 1.2 V: 0.18 V at slow
and 0.22 V at fast, which left -8 and +16 uV of the shift and the spread
seen in the last row.

Fix
---

The trim reference is now vref itself, switched and filtered in mpd_midrail
(200 kOhm and 4 pF to vss), so the search nulls where the channel rests at
every corner and supply. A code step moves two unit currents from one side
of the mirror to the other, so with no shift left the half-step cell that
centres the truncating search is one unit into ld_b, drawn as a unit cell of
the array. The first 30 samples of the 100-sample run and the 30-sample run
of the design agree to the last digit, so the filter's own error (0.62 mV
below vref at fast) moves no code. The centres that remain, -0.012 mV at
slow and +0.013 mV at fast over 100 samples, are 2.1 and 1.6 standard errors
(0.006 and 0.008 mV) from zero.
