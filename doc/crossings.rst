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

Every figure below is from the schematic, with the first-cut op-amp and the
trim DAC whose half-step cell steers into ld_a.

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
     - 109.7
     - 90.8, missed
     - 101.4
     - 110.2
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
     - -92.1, missed
     - -66.4, missed
     - -5.3, missed
     - -91.9, missed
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
     - 69.1 / 63.8
     - 81.1 / 75.6
     - 78.2 / 72.9
     - 82.0 / 76.4

The bias, gate, mid-rail and latch blocks hold their rows at every crossing.
Three rows are missed:

- dac_step at ss_hot_low. The unit current falls to 45.4 nA (52 nA at tt), so
  a step is 90.8 nA against 94. The trim itself still holds there (below),
  because gm1 falls hot as well (379 uS in the headroom run), so a step is
  still 0.24 mV at the input.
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

The figures below are from the schematic, 30 samples a corner, and were
taken while the trim bench's cell list in signoff/mpd_tia.toml still lacked
the mpd_feedback cell, so that the configured bench stopped with "unknown
subckt". They come from the same bench and corners through a scratch
configuration that differed only in that list (``signoff sim
build/h1/h1x.toml trim --corner ff_hot_low,ss_hot_low,ss_bcs,ff_wcs
--samples 30 -j 2``). The list is mended since, and ``make crossings`` runs
the configured bench.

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
     - -0.218 to 0.049
     - -0.231 to 0.029
     - -0.185 to 0.017
     - -0.182 to 0.089
   * - trim_range (mV)
     - at least 0
     - 7.22 to 8.56
     - 6.17 to 7.51
     - 4.69 to 6.01
     - 7.09 to 8.43
   * - offset_untrimmed (mV)
     - reported
     - 0.43 to 1.72
     - 0.16 to 1.44
     - 0.07 to 1.37
     - 0.40 to 1.68

Every trimmed sample lies within 0.25 mV at every crossing. The ss_bcs and
ff_wcs figures match those of slow and fast to the printed digits, since the
passives do not enter the DC offset.
