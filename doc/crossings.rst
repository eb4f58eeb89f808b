Crossing corners
================

The three sign-off corners (tt, slow, fast) move process, supply and
temperature together. The crossings take the cases that they do not reach,
and each block's shortest bench runs once at each of them, outside CI. The
configuration crossings/mpd_tia_crossings.toml includes signoff/mpd_tia.toml
and adds the four corners below, each with the dark current of its
temperature in its params.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temp (C)
     - rppd, cmim, HBT
     - idark (A)
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - bcs
     - 10e-9
   * - ss_hot_low
     - ss
     - 1.08
     - 85
     - wcs
     - 10e-9
   * - ss_bcs
     - ss
     - 1.08
     - -40
     - bcs
     - 0.7e-12
   * - ff_wcs
     - ff
     - 1.32
     - 85
     - wcs
     - 10e-9

``make crossings`` (mk/crossings.mk) runs the block benches, headroom and loop
in one call and the trim bench with 30 samples in a second, and fails if
either misses a row, which both do today:

    signoff sim crossings/mpd_tia_crossings.toml blk_bias blk_tgate blk_midrail blk_dac blk_latch headroom loop --corner ff_hot_low,ss_hot_low,ss_bcs,ff_wcs -j 2 --out build/crossings/blocks
    signoff sim crossings/mpd_tia_crossings.toml trim --corner ff_hot_low,ss_hot_low,ss_bcs,ff_wcs --samples 30 -j 2 --out build/crossings/trim

Every figure below is from the last run of ``make crossings``, after the core
was drawn, with the first-cut op-amp, the trim DAC whose half-step cell
steers into ld_a, and its 8.13 um unit (doc/blocks_bias_dac.rst). With the
first 8.45 um unit the step was 90.8 nA at ss_hot_low, below the row's 94 nA. The loop and trim benches simulate the channel with the
extracted mpd_core. The block benches and the headroom bench hold
schematics (doc/benches.rst), and the dc runs further down are from the
schematic before the core was drawn.

Block benches
-------------

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - ff_hot_low
     - ss_hot_low
     - ss_bcs
     - ff_wcs
   * - bias_tail_current (blk_bias.tail_ua)
     - 31.5 to 38.5
     - 35.39
     - 34.94
     - 34.32
     - 35.51
   * - ibias pin voltage (blk_bias.ibias_v)
     - reported
     - 0.459
     - 0.626
     - 0.757
     - 0.459
   * - tgate_ron (blk_tgate.ron_ohm)
     - at most 500
     - 238
     - 310
     - 304
     - 163
   * - midrail_level (blk_midrail.mid_err_mv)
     - -2 to 2
     - -0.049
     - 0.337
     - -0.385
     - -0.224
   * - midrail_settle (blk_midrail.settle_us)
     - at most 50
     - 2.02
     - 2.85
     - 2.11
     - 3.19
   * - dac_step (blk_dac.step_na)
     - 94 to 115
     - 114.0
     - 94.4
     - 105.3
     - 114.5
   * - dac_monotonic (blk_dac.min_step_lsb)
     - at least 0.5
     - 1.0
     - 1.0
     - 1.0
     - 1.0
   * - latch_decisions (blk_latch.wrong_decisions)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - latch_offset (blk_latch.offset_mv)
     - -10 to 10
     - 2.34
     - 2.06
     - 1.86
     - 3.14
   * - saturation_margin (headroom.sat_margin_mv)
     - at least 30
     - -91.8, missed
     - -66.4, missed
     - -5.5, missed
     - -91.6, missed
   * - binding device (headroom)
     -
     - Mc3 at rest
     - M7 at 28 uA
     - M3 at 28 uA
     - Mc3 at rest
   * - opamp_gain (loop.a0_db)
     - at least 70
     - 63.1, missed
     - 64.6, missed
     - 67.6, missed
     - 63.7, missed
   * - phase_margin, 1.5 / 3 pF (loop.pm_deg)
     - at least 55
     - 68.0 / 62.8
     - 80.0 / 74.6
     - 77.1 / 71.9
     - 80.9 / 75.5

The bias, gate, mid-rail and latch blocks hold their rows at every crossing.
Two rows are missed:

- saturation_margin, and opamp_gain, at every crossing. Both are the op-amp's
  load stack and output stage, and both are missed at the fast corner too
  (doc/failures/opamp_saturation_margin.rst, doc/failures/
  opamp_open_loop_gain.rst). At ss_hot_low the output reaches 0.98 V at
  28 uA on a 1.08 V supply and M7 is 66 mV short of saturation.

Because M7 leaves saturation at ss_hot_low, the transfer was also checked
there and at ff_hot_low with the dc bench (``signoff sim
crossings/mpd_tia_crossings.toml dc --corner ss_hot_low,ff_hot_low -j 2``).
The nonlinearity is 0.0064 % and 0.0044 % of full scale and the swing 1.062
and 1.027 V, so the channel still converts to full scale.

Trim
----

30 samples a corner, extracted core.

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - ff_hot_low
     - ss_hot_low
     - ss_bcs
     - ff_wcs
   * - offset_trimmed (mV)
     - -0.4 to 0.4
     - -0.235 to 0.051
     - -0.210 to 0.014
     - -0.167 to 0.015
     - -0.198 to 0.094
   * - trim_range (mV)
     - at least 0
     - 7.74 to 9.07
     - 6.62 to 7.91
     - 5.08 to 6.40
     - 7.61 to 8.93
   * - offset_untrimmed (mV)
     - reported
     - 0.26 to 1.64
     - -0.01 to 1.38
     - -0.11 to 1.30
     - 0.23 to 1.61

Every trimmed sample lies within 0.24 mV at every crossing. The passives
barely enter the DC offset, so ss_bcs and ff_wcs lie close to slow and fast.
Before the core was drawn, the same
bench on the schematic (through a scratch configuration, because the
configured trim bench then lacked the mpd_feedback cell) gave trimmed offsets
within 0.25 mV at every crossing.

Latest run
----------

``make crossings`` was run again on 2026-12-25 with the modes added, the
second output slice drawn, the trim reference at vdd/4 and the half-step cell
of half a unit into ld_b. It exits with an error because opamp_gain and
saturation_margin miss as they do at fast. Every other row holds. The
sections after this one keep the figures of the earlier run, before these
changes, where they are not repeated here.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_hot_low
     - ss_hot_low
     - ss_bcs
     - ff_wcs
   * - phase_margin, 1.5 / 3 pF (deg)
     - at least 55
     - 66.8 / 61.8
     - 78.8 / 73.7
     - 75.8 / 70.9
     - 79.7 / 74.6
   * - high_phase_margin, 1.5 / 3 pF (deg)
     - at least 55
     - 74.0 / 70.0
     - 85.1 / 81.6
     - 78.1 / 75.2
     - 88.0 / 84.3
   * - offset_trimmed, 30 samples (mV)
     - -0.4 to 0.4
     - -0.161 to 0.116
     - -0.130 to 0.088
     - -0.115 to 0.071
     - -0.113 to 0.139
   * - offset_trimmed_mean (mV)
     - -0.03 to 0.03
     - -0.013
     - -0.025
     - -0.013
     - 0.017
   * - high_offset_trimmed, 30 samples (mV)
     - -0.4 to 0.4
     - -0.165 to 0.117
     - -0.126 to 0.088
     - -0.112 to 0.073
     - -0.115 to 0.141
   * - midrail_level (mV)
     - -2 to 2
     - -0.43
     - 0.04
     - -0.12
     - -0.58
   * - midrail_settle (us)
     - at most 50
     - 3.1
     - 4.1
     - 2.8
     - 4.9
   * - latch_offset (mV)
     - -10 to 10
     - 1.24
     - 0.81
     - 0.21
     - 1.71
   * - opamp_gain (dB)
     - at least 70
     - 63.0, missed
     - 64.6, missed
     - 67.6, missed
     - 63.6, missed

The headroom bench gives M6 and M6b 38.8, 25.7, 35.7 and 40.6 % of their rest
current at 280 uA in the high range (slice_share_pct), 25.7 % at ss_hot_low
the least. The latch made no wrong decision at any crossing, and the DAC step
lies from 94.4 to 114.5 nA.

Trim reference at vref
----------------------

After the trim reference became vref (mpd_midrail switches and filters it)
and the half-step cell one unit, the blocks and trim benches were run again
at -j 5 and -j 8 with the commands of ``make crossings``, and blk_latch once
more with chgtol at 1e-16 C (``signoff sim crossings/mpd_tia_crossings.toml
blk_latch --corner ...``), because at ss_bcs it had stopped with "Timestep
too small" on clk during a decision (doc/failures/latch_bench_timestep.rst).
The loop, bias, gate and DAC rows read as in the run above (phase margin
61.8 degrees at worst, 70.0 in the high range, dac_step 94.4 nA at
ss_hot_low, tgate_ron 310 Ohm); opamp_gain and saturation_margin miss as
before. Every other row holds.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_hot_low
     - ss_hot_low
     - ss_bcs
     - ff_wcs
   * - midrail_level (mV)
     - -2 to 2
     - -0.63
     - -0.03
     - 0.00
     - -0.76
   * - midrail_settle (us)
     - at most 50
     - 4.2
     - 5.8
     - 3.4
     - 7.5
   * - latch_decisions
     - 0
     - 0
     - 0
     - 0
     - 0
   * - latch_offset (mV)
     - -10 to 10
     - 0.78
     - 0.44
     - -0.05
     - 0.79
   * - latch delay at +10 mV (ns)
     - reported
     - 4.8
     - 16
     - 365
     - 5.9
   * - offset_trimmed, 30 samples (mV)
     - -0.4 to 0.4
     - -0.128 to 0.143
     - -0.109 to 0.119
     - -0.096 to 0.096
     - -0.133 to 0.143
   * - offset_trimmed_mean, 30 samples (mV)
     - -0.03 to 0.03
     - +0.018
     - +0.014
     - -0.024
     - +0.018
   * - high_offset_trimmed, 30 samples (mV)
     - -0.4 to 0.4
     - -0.122 to 0.154
     - -0.114 to 0.120
     - -0.095 to 0.101
     - -0.121 to 0.153

The mode benches (``make crossings-modes``) were not run again: their trim
reference is off, and the half-step cell only dumps one unit (54 nA) to vss
instead of half of one outside a search.

Second range, power-down and overload
-------------------------------------

``make crossings-modes`` runs the short benches of the modes and of the mode
transients at the four crossings, with the extracted core and every other
block schematic, in one call (the run of 2026-12-25 with the clamp's slew
boost, the release delay and the gated latch in):

    signoff sim crossings/mpd_tia_crossings.toml dc range wake powerdown overload leak step wake_light blk_delay --corner ff_hot_low,ss_hot_low,ss_bcs,ff_wcs -j 2 --out build/crossings/modes

The record below was made with the same command at -j 8 on the tree as it stands, with the latch
clocked only during a search and chgtol at 1e-16 in the wake and supply decks (2.9 min of wall
time, 20.8 min of CPU). Two earlier runs, one before those changes and one with chgtol in every
deck, gave the same rows within 0.05 us, 0.01 V and 0.4 %.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_hot_low
     - ss_hot_low
     - ss_bcs
     - ff_wcs
   * - high_gain (kOhm)
     - 2.2 to 2.8
     - 2.263
     - 2.769
     - 2.219
     - 2.768
   * - range_ratio (%)
     - -0.5 to 0.5
     - -0.37
     - -0.27
     - -0.30
     - -0.25
   * - high_nonlinearity (% FS)
     - at most 0.2
     - 0.0585
     - 0.0220
     - 0.0016
     - 0.0464
   * - high_output_swing (V)
     - at least 0.9
     - 0.919
     - 1.016
     - 1.011
     - 1.119
   * - output_swing (V)
     - at least 0.9
     - 1.025
     - 1.062
     - 1.068
     - 1.265
   * - nonlinearity (% FS)
     - at most 0.2
     - 0.0047
     - 0.0065
     - 0.0013
     - 0.0034
   * - range_settle (us)
     - at most 10
     - 0.33
     - 0.36
     - 0.22
     - 0.34
   * - wake_time (us)
     - at most 20
     - 1.59
     - 1.95
     - 1.74
     - 2.09
   * - powerdown_clamp (mV)
     - at most 50
     - 35.2
     - 38.0
     - 31.5
     - 29.1
   * - overload_output (mV)
     - at least 0
     - 4.50
     - 5.50
     - 4.44
     - 5.51
   * - overload_recovery (us)
     - at most 20
     - 0.60
     - 0.64
     - 0.40
     - 0.77
   * - sum_leakage (nA)
     - at most 5
     - 1.64
     - 0.0305
     - 0.00218
     - 2.26
   * - overload_entry (ns), worst of 4
     - at most 20
     - 9.52
     - 11.98
     - 9.14
     - 8.95
   * - overload_entry_sum (V), worst of 4
     - at least -0.3
     - -0.175
     - -0.201
     - -0.139
     - -0.162
   * - clamp_overshoot (%), worst of 4
     - at most 20
     - 10.1
     - 11.1
     - 5.1
     - 7.5
   * - overload_margin (mV)
     - at least 50
     - 62.8
     - 42.3
     - 62.1
     - 77.1
   * - wake_output (V), worst of 2
     - at least -0.1
     - -0.028
     - -0.036
     - -0.048
     - -0.018
   * - wake_sum (V), worst of 2
     - at least -0.3
     - -0.177
     - -0.205
     - -0.206
     - -0.167
   * - release_delay (us)
     - 1 to 2
     - 1.21
     - 1.51
     - 1.36
     - 1.72

One row of the mode transients is missed: overload_margin reads 42.3 mV at
ss_hot_low against 50 mV. It is the high range's: at 1.08 V and 85 C on the
slow corner with wcs passives the high range's full scale is 0.975 V
(2.769 kOhm times 280 uA over vref), and the output stage's swing into the clamp ends
42 mV above it; the low range keeps 69 mV there. The row holds at tt, slow
and fast (63 to 70 mV), so it stands in signoff/pending as a miss at this
crossing only. The output stays above full scale through every step into
overload at this crossing (overload_output 5.50 mV), so the power loop does
not read too little light; the margin is what is left for the ADC's gain
error. Every other row holds at the four crossings.

The target still exits with an error, because high_gain_typical, a row of the
typical corner whose window is the rppd at tt, reads each crossing's rppd
spread in the same dc bench (2.22 to 2.77 kOhm). The high range's swing is
closest to its limit at ff_hot_low, 0.92 V, where the low supply meets the
fast corner's lower Rf.

The release delay spans 1.21 us (ff_hot_low) to 1.72 us (ff_wcs) at the
crossings, and 1.40 to 1.63 us at the sign-off corners, inside its 1 to 2 us
window. With it the wake-up takes 1.59 to
2.09 us to settle (wake_time), against 0.49 to 0.67 us before the delay.
With the slew boost the lowest sum on a 5 ns step to 1 mA is -0.201 V at
worst (ss_hot_low, low range, 1.5 pF), against -0.33 to -0.52 V before it.
sum_leakage rises to 2.26 nA at ff_wcs (1.43 nA before the new clamp); the
share of each device in it was not taken.
