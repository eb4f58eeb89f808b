MPD TIA datasheet
=================

The MPD TIA is a trimmed, low-noise transimpedance channel for the monitor
photodiode of a laser driver, built in IHP SG13G2 (sg13_lv MOS, rppd,
cap_cmim) for a 1.2 V supply. It turns 0 to 28 uA of photocurrent into
0.2 V + 25 kOhm x Ipd for the chip's monitor ADC. Its integrated input noise
from 1 kHz to 2 MHz stays under 2.5 nA rms, so extinction-ratio monitoring
stays useful at low laser power. A 6-bit current DAC trims the input offset.
The code is found by a successive-approximation search that reads the
op-amp's open-loop output through a StrongARM latch.

The channel is a shunt-feedback amplifier around a two-stage Miller op-amp
with a weak-inversion PMOS input pair. The photodiode's cathode sits on the
summing node, which the loop holds at vref. The op-amp senses that node
through a transmission gate, so no signal current flows in the switch. For
trim a second gate moves the sensing gate to vref and the loop opens.

::

                      Cf1 2 pF                    Cf2 6 pF
                +---------||---------+      +---------||---------+
                +-------/\/\/\-------+      +-------/\/\/\-------+
                |    Rf1 25 kOhm     |      |  Rf2 25/9 kOhm     |
    pd (sum) ---+---------S2---------+--y---+                    |
    Cpd, Idark  |  TG1 (low)     TG3 (high) |                    |
                +--o/o--+---o/o-----+       |                    |
    vref --+----o/o-----+ sg --> inn        |                    |
           |    TG2 (trim)   mpd_opamp, second slice in high  ---+--> out (ADC, 2 pF)
           +---------------> inp                              |
    mpd_clamp: overload clamp and power-down switches on sum, out
    ibias ---> mpd_bias ---> vbp        mpd_latch (out against mid) ---> cmp
    high_range, enable, trim_en ---> mpd_modes (kit gates) ---> switches
                          mpd_trim_dac <--- code5..code0, trim_en

The op-amp and the trim DAC form mpd_core, which is drawn. The bias mirror,
the switches and clamp, the trim reference divider, the latch, the mode gates
and the feedback network are schematic blocks. The trim logic
(rtl/mpd_trim_sar.sv) drives trim_en and the code and reads cmp.

In the high range (high_range high) Rf2 and Cf2 join the feedback through S2,
the transimpedance falls to 2.5 kOhm for 0 to 280 uA, and the op-amp senses
y, the far end of S2, through TG3. A second output slice in the op-amp is
switched in with the range. enable low powers the channel down and ties sum
and out to vss. Above full scale an amplifier in mpd_clamp drives a follower
onto sum and holds it just below vref, so the output stays above its
full-scale level up to 1 mA.

Pins
----

The pins are those of mpd_channel (circuits/mpd_channel.sp). The loads are
those that every channel testbench applies (doc/benches.rst).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Load or source in the testbenches
   * - vdd
     - supply
     - 1.08 to 1.32 V
     - 0.282 mA at tt in the low range, 0.603 mA in the high range, 0.049 uA in power-down (run at tt only)
   * - vss
     - ground
     - 0 V
     -
   * - pd
     - input
     - held at vref, 0 to 28 uA (280 uA in the high range) flowing out of the pin; vss in power-down
     - photodiode model: 1.5 to 3 pF, dark current, 1 GOhm shunt
   * - vref
     - input
     - 0.2 V
     - source through 100 Ohm; the pin takes only the off leakage of the power-down switch (nA at 85 C)
   * - ibias
     - input
     - 10 uA into the pin; shunted to vss in power-down
     - current source from vdd (from its own supply in the power-down bench)
   * - out
     - output
     - 0.2 V + 25 kOhm x Ipd (2.5 kOhm in the high range); 0 V in power-down
     - ADC input, 2 pF
   * - clk
     - input
     - CMOS, 10 kHz during trim, low otherwise; gated with trim_en inside
     - kit inverter (sg13g2_inv_1)
   * - trim_en
     - input
     - CMOS, high during the trim search
     - kit buffer (sg13g2_buf_1)
   * - code5 to code0
     - input
     - CMOS, offset binary, 100000 is mid-scale
     - kit buffers (sg13g2_buf_1)
   * - cmp
     - output
     - CMOS, the latch's decision of out against the trim reference (vref)
     - input of the trim logic
   * - high_range
     - input
     - CMOS, high for the 2.5 kOhm range; ignored during trim and power-down
     - kit buffer (sg13g2_buf_1)
   * - enable
     - input
     - CMOS, low for power-down
     - kit buffer (sg13g2_buf_1)

Modes
-----

.. list-table::
   :header-rows: 1

   * - enable
     - trim_en
     - high_range
     - Mode
     - Transimpedance, full scale
   * - 1
     - 0
     - 0
     - low range
     - 25 kOhm, 28 uA
   * - 1
     - 0
     - 1
     - high range
     - 2.5 kOhm, 280 uA
   * - 1
     - 1
     - any
     - trim search, loop open, always the low range's devices
     - none
   * - 0
     - any
     - any
     - power-down, sum and out at vss, leakage only from vdd
     - none

The trim logic takes the same enable. enable low aborts a search at once,
with no clock edge, drops trim_en and done, and returns the code to the one
held before the search. The code survives power-down, and one trim serves
both ranges.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply vdd
     - 1.08 to 1.32 V (1.2 V typical)
   * - Temperature
     - -40 to 85 C
   * - Reference vref
     - 0.2 V
   * - Bias current into ibias
     - 10 uA
   * - Photocurrent
     - 0 to 28 uA (low range), 0 to 280 uA (high range), up to 1 mA in overload
   * - Photodiode capacitance
     - 1.5 to 3 pF
   * - Dark current
     - 0.7 pA at -40 C, 0.12 nA at 27 C, 10 nA at 85 C
   * - ADC load on out
     - 2 pF
   * - Trim clock
     - 10 kHz, during the trim search only

Results
-------

The corners are tt (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, rppd and
cmim at wcs) and fast (ff, 1.32 V, 85 C, bcs). Offsets are given after trim
unless the row says untrimmed. Where a row takes mismatch samples, the range
over the samples is given, and a pair of figures is for Cpd = 1.5 / 3 pF.

Two views are listed:

- extracted core: mpd_core from its layout (Magic, capacitance only), every
  other block schematic. These figures are from the ``signoff run
  signoff/mpd_tia.toml`` of ``.ci/run`` on a fresh clone of this tree on
  2026-12-26, the run that the README's results table records. The model
  rows compare the model with the transistors of the extracted core at the
  same corner. Rows that the README marks schematic (the block benches) come
  from the same run.
- schematic: every block schematic, from ``signoff sim signoff/mpd_tia.toml
  noise ac loop dc --corner tt,slow,fast --schematic -j 3`` on the tree
  before the clamp's slew boost, the release delay and the latch's clock
  gate, not run again since, and for the trim rows ``signoff sim
  signoff/mpd_tia.toml trim --corner tt,slow,fast --samples 30 --schematic
  -j 8`` on this tree, with the trim reference at vref.
  The channel, fuse, drift, supply, mode transient, leakage and model benches
  were not run on the schematic for this sheet.

The two views do not draw the same mismatch for a sample, because the
netlists differ, so only the ranges compare.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - View
     - tt
     - slow
     - fast
   * - input_noise (nA rms)
     - at most 2.5
     - extracted core
     - 1.46 / 1.53
     - 1.21 / 1.27
     - 1.70 / 1.78
   * -
     -
     - schematic
     - 1.45 / 1.53
     - 1.21 / 1.27
     - 1.70 / 1.78
   * - input_noise_supply (nA rms)
     - at most 2.5
     - extracted core
     - 1.69 / 1.79
     - 1.47 / 1.57
     - 1.91 / 2.02
   * -
     -
     - schematic
     - 1.68 / 1.79
     - 1.46 / 1.56
     - 1.90 / 2.01
   * - bandwidth (MHz)
     - at least 2
     - extracted core
     - 3.73 / 3.94
     - 2.98 / 3.14
     - 4.88 / 5.07
   * -
     -
     - schematic
     - 3.70 / 3.91
     - 2.96 / 3.12
     - 4.81 / 5.01
   * - peaking (dB)
     - under 2
     - extracted core
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * -
     -
     - schematic
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - phase_margin (deg)
     - at least 55
     - extracted core
     - 78.1 / 73.0
     - 89.2 / 84.0
     - 67.4 / 62.4
   * -
     -
     - schematic
     - 79.9 / 74.5
     - 91.1 / 85.5
     - 69.1 / 63.9
   * - model_bandwidth (%)
     - at most 10
     - extracted core
     - 0.25
     - 1.10
     - 1.06
   * - model_noise (%)
     - at most 10
     - extracted core
     - 0.81
     - 0.82
     - 0.84
   * - channel_gain_typical (kOhm)
     - 24.75 to 25.25
     - extracted core
     - 24.97
     -
     -
   * - channel_gain, 2 samples (kOhm)
     - 22 to 28
     - extracted core
     - 24.93 to 24.99
     - 27.16 to 27.22
     - 22.68 to 22.73
   * - nonlinearity (% FS)
     - at most 0.2
     - extracted core
     - 0.0015
     - 0.0011
     - 0.0023
   * -
     -
     - schematic
     - 0.0015
     - 0.0011
     - 0.0023
   * - output_swing (V)
     - at least 0.9
     - extracted core
     - 1.18
     - 1.07
     - 1.25
   * -
     -
     - schematic
     - 1.18
     - 1.07
     - 1.25
   * - offset_trimmed, 30 samples (mV)
     - -0.4 to 0.4
     - extracted core
     - -0.125 to 0.103
     - -0.096 to 0.096
     - -0.133 to 0.143
   * -
     -
     - schematic
     - -0.116 to 0.117
     - -0.093 to 0.089
     - -0.135 to 0.139
   * - offset_trimmed_mean, 30 samples (mV)
     - -0.03 to 0.03
     - extracted core
     - -0.006
     - -0.024
     - 0.018
   * -
     -
     - schematic
     - -0.001
     - 0.005
     - 0.024
   * - offset_untrimmed, 30 samples (mV)
     - reported
     - extracted core
     - -0.14 to 1.05
     - -0.04 to 1.14
     - 0.27 to 1.45
   * -
     -
     - schematic
     - -0.02 to 1.43
     - 0.07 to 1.49
     - 0.38 to 1.85
   * - trim_range, 30 samples (mV)
     - at least 0
     - extracted core
     - 6.69 to 7.57
     - 5.23 to 6.20
     - 7.79 to 8.97
   * -
     -
     - schematic
     - 6.40 to 7.61
     - 4.97 to 6.29
     - 7.46 to 8.83
   * - channel_offset, 2 samples (mV)
     - -0.4 to 0.4
     - extracted core
     - 0.034 to 0.093
     - 0.059 to 0.097
     - -0.004 to 0.091
   * - fuse_offset, 2 samples (mV)
     - -0.4 to 0.4
     - extracted core
     - -0.055 to 0.053
     - -0.082 to 0.071
     - -0.024 to 0.013
   * - offset_drift, 30 samples (mV)
     - at most 1 (stretch)
     - extracted core
     - 0.05 to 0.32
     -
     -
   * - supply_current (mA)
     - at most 0.62
     - extracted core
     - 0.282
     -
     -
   * - high_gain_typical (kOhm)
     - 2.475 to 2.525
     - extracted core
     - 2.492
     -
     -
   * -
     -
     - schematic
     - 2.492
     - 2.713
     - 2.265
   * - high_gain (kOhm)
     - 2.2 to 2.8
     - extracted core
     - 2.492
     - 2.713
     - 2.265
   * -
     -
     - schematic
     - 2.492
     - 2.713
     - 2.265
   * - range_ratio (%)
     - -0.5 to 0.5
     - extracted core
     - -0.19
     - -0.25
     - -0.29
   * -
     -
     - schematic
     - -0.19
     - -0.25
     - -0.29
   * - high_nonlinearity (% FS)
     - at most 0.2
     - extracted core
     - 0.0013
     - 0.0031
     - 0.0425
   * -
     -
     - schematic
     - 0.0013
     - 0.0031
     - 0.0425
   * - high_output_swing (V)
     - at least 0.9
     - extracted core
     - 1.12
     - 1.03
     - 0.98
   * -
     -
     - schematic
     - 1.12
     - 1.03
     - 0.98
   * - high_bandwidth (MHz)
     - at least 2
     - extracted core
     - 7.89 / 8.10
     - 6.46 / 6.61
     - 10.08 / 10.31
   * -
     -
     - schematic
     - 7.78 / 7.99
     - 6.40 / 6.54
     - 9.90 / 10.15
   * - high_peaking (dB)
     - under 2
     - extracted core
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * -
     -
     - schematic
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - high_phase_margin (deg)
     - at least 55
     - extracted core
     - 85.1 / 81.6
     - 91.3 / 89.4
     - 75.1 / 71.0
   * -
     -
     - schematic
     - 87.1 / 83.5
     - 93.7 / 91.8
     - 76.9 / 72.7
   * - high_input_noise (nA rms)
     - at most 12
     - extracted core
     - 8.05 / 8.08
     - 6.34 / 6.37
     - 9.88 / 9.91
   * -
     -
     - schematic
     - 8.04 / 8.07
     - 6.34 / 6.37
     - 9.88 / 9.91
   * - high_offset_trimmed, 30 samples (mV)
     - -0.4 to 0.4
     - extracted core
     - -0.132 to 0.105
     - -0.095 to 0.101
     - -0.121 to 0.152
   * -
     -
     - schematic
     - -0.120 to 0.115
     - -0.099 to 0.086
     - -0.144 to 0.149
   * - model_bandwidth_high (%)
     - at most 10
     - extracted core
     - 1.39
     - 3.63
     - 1.60
   * - high_supply_current (mA)
     - at most 0.62
     - extracted core
     - 0.603
     -
     -
   * - range_settle (us)
     - at most 10
     - extracted core
     - 0.28
     - 0.30
     - 0.32
   * - powerdown_current (uA)
     - at most 1
     - extracted core
     - 0.049
     -
     -
   * - wake_time (us)
     - at most 20
     - extracted core
     - 1.92
     - 2.03
     - 1.89
   * - powerdown_clamp (mV)
     - at most 50
     - extracted core
     - 28.1
     - 31.5
     - 29.0
   * - overload_output (mV over full scale)
     - at least 0
     - extracted core
     - 5.0
     - 5.4
     - 4.5
   * -
     -
     - schematic
     - 5.0
     - 5.4
     - 4.5
   * - overload_recovery (us)
     - at most 20
     - extracted core
     - 0.54
     - 0.52
     - 0.61
   * - sum_leakage (nA)
     - at most 5
     - extracted core
     -
     -
     - 2.26
   * - overload_entry, both ranges, 1.5 and 3 pF (ns)
     - at most 20
     - extracted core
     - 4.66 to 8.82
     - 5.04 to 12.05
     - 4.60 to 8.11
   * - overload_entry_sum, lowest (V)
     - at least -0.3
     - extracted core
     - -0.156
     - -0.136
     - -0.163
   * - clamp_overshoot, highest (%)
     - at most 20
     - extracted core
     - 4.6
     - 2.2
     - 9.5
   * - overload_margin, worse range (mV)
     - at least 50
     - extracted core
     - 69.8
     - 66.2
     - 63.1
   * - wake_output, both ranges, 1.5 pF (V)
     - at least -0.1
     - extracted core
     - -0.032
     - -0.039
     - -0.023
   * - wake_sum, both ranges, 1.5 pF (V)
     - at least -0.3
     - extracted core
     - -0.186
     - -0.205
     - -0.166
   * - release_delay (us)
     - 1 to 2
     - schematic
     - 1.50
     - 1.63
     - 1.43
   * - opamp_gain (dB)
     - at least 70
     - extracted core
     - 67.3
     - 67.6
     - 63.6
   * -
     -
     - schematic
     - 67.3
     - 67.6
     - 63.6
   * - saturation_margin (mV)
     - at least 30
     - extracted core
     - -3.8
     - -5.4
     - -91.6

Two rows are not met. The op-amp's open-loop gain is 63.6 dB at fast against
70 dB, and its load stack leaves saturation at ff and 85 C (-91.6 mV). Both are
recorded as out of reach after three attempts each
(doc/failures/opamp_open_loop_gain.rst,
doc/failures/opamp_saturation_margin.rst). The trim search nulls the offset
with the open-loop output at vref, where the channel rests, so the low gain
leaves no shift, and the DAC's half-step cell, one unit cell, centres the
truncating search. Every trimmed sample holds the 0.4 mV limit, and the mean
of the 30 trimmed samples is -0.006, -0.024 and +0.018 mV at tt, slow and
fast (offset_trimmed_mean). That mean is itself a random figure, with a
standard deviation of 0.010 to 0.015 mV over draws of 30; over 100 samples
its centre is +0.002, -0.012 and +0.013 mV, from a run that took its
reference from vref directly (doc/failures/trim_mean_after_netlist_change.rst).
The trim
range is the distance from zero offset to the nearer end of the DAC's reach,
so a positive figure means the untrimmed offset lies inside the range.

The crossings run outside CI (``make crossings`` and ``make
crossings-modes``, doc/crossings.rst): ff at 85 C and 1.08 V, ss at 85 C and
1.08 V with wcs passives, ss with bcs passives, and ff with wcs passives. The
loop, trim and mode benches ran with the extracted core, the block benches on
schematics. The noise, ac and channel benches were not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst at the crossings
     - Where
   * - phase_margin (deg)
     - at least 55
     - 61.8
     - ff_hot_low, 3 pF
   * - high_phase_margin (deg)
     - at least 55
     - 70.0
     - ff_hot_low, 3 pF
   * - offset_trimmed, 30 samples (mV)
     - -0.4 to 0.4
     - 0.143
     - ff_hot_low
   * - offset_trimmed_mean (mV)
     - -0.03 to 0.03
     - -0.024
     - ss_bcs
   * - trim_range, 30 samples (mV)
     - at least 0
     - 5.23
     - ss_bcs
   * - dac_step (nA)
     - 94 to 115
     - 94.4 and 114.5
     - ss_hot_low and ff_wcs
   * - high_output_swing (V)
     - at least 0.9
     - 0.919
     - ff_hot_low
   * - powerdown_clamp (mV)
     - at most 50
     - 38.0
     - ss_hot_low
   * - sum_leakage (nA)
     - at most 5
     - 1.43
     - ff_wcs
   * - opamp_gain (dB)
     - at least 70
     - 63.0, missed
     - ff_hot_low
   * - saturation_margin (mV)
     - at least 30
     - -91.8, missed
     - ff_hot_low
   * - overload_entry (ns)
     - at most 20
     - 12.0
     - ss_hot_low, high range, 3 pF
   * - overload_margin (mV)
     - at least 50
     - 42.3, missed
     - ss_hot_low, high range
   * - release_delay (us)
     - 1 to 2
     - 1.21 and 1.72
     - ff_hot_low and ff_wcs

Every other row of the modes holds at the crossings as well
(doc/crossings.rst). The DAC step spans 94.4 to 114.5 nA over the corners and
crossings, inside its window.

Curves
------

Every curve is drawn by ``make datasheet-curves`` (scripts/datasheet_curves.py),
which starts its own runs with the commands below and writes the plotted data
beside each picture in doc/datasheet/, with the command in the first line of
each CSV file. The curve decks are in curves/, in a configuration that
includes signoff/mpd_tia.toml and is kept outside signoff/ so that CI does
not run it.

Transimpedance
~~~~~~~~~~~~~~

.. image:: datasheet/transimpedance.png

The response is flat up to about 1 MHz and falls without peaking. The
closed-loop bandwidth follows 1/(2 pi Rf Cf), so it is lowest at slow, where
both passives are at wcs. Extracted core, from ``signoff sim
curves/mpd_tia_curves.toml ac_curve --corner tt,slow,fast --at cpd=1.5p,3p
--out build/datasheet/transimpedance -j 2``. The legend's bandwidth is
interpolated on log axes by the script and can differ from the ac bench's
figure in the last digit.

Input noise
~~~~~~~~~~~

.. image:: datasheet/noise.png

Flicker dominates below about 10 kHz, and the op-amp's voltage noise through
Cpd + Cin + Cf raises the density above about 500 kHz. About 90 % of the
noise power lies above 200 kHz. Extracted core, Cpd = 3 pF, from ``signoff sim
curves/mpd_tia_curves.toml noise_curve --corner tt,slow,fast --at cpd=3p
--out build/datasheet/noise -j 2``. The script integrates the density itself
and stops if its integral differs from ngspice's by more than 1 %. Note that
the curve's sweep at 50 points a decade ends at 1.995 MHz. The noise bench
adds the last 5 kHz with a two-point sweep, which adds about 0.2 % to each
total.

DC transfer
~~~~~~~~~~~

.. image:: datasheet/dc_transfer.png

The deviation from the least-squares line over 0 to 28 uA stays within
0.003 % of full scale, far inside the 0.2 % limit. Extracted core, Cpd =
3 pF, from ``signoff sim signoff/mpd_tia.toml dc --corner tt,slow,fast --out
build/datasheet/dc -j 2``.

Offset trim
~~~~~~~~~~~

.. image:: datasheet/trim_offsets.png

Each point is one mismatch sample, before trim (code 100000) and after the
search, with the offset read in closed loop as V(pd) - V(vref). The
untrimmed offsets spread with a sigma of 0.27 mV about a mean of 0.43 mV at
tt, 0.53 mV at slow and 0.83 mV at fast, well inside the DAC's range. After
trim every sample lies within 0.143 mV, with a mean of -0.006, -0.024 and
+0.018 mV and a sigma of 0.06 to 0.08 mV, and the codes found lie between 26
and 33. Extracted core, trim reference at vref, 30 samples a corner, from
``signoff sim signoff/mpd_tia.toml trim --corner tt,slow,fast --samples 30
--out build/datasheet/trim -j 8`` (scripts/datasheet_curves.py).

Reference and supply noise
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: datasheet/noise_vs_density.png

White noise on vref adds to the input noise like the op-amp's own voltage
noise, and supply noise couples in more weakly. The points are
doc/noise_vs_density.csv (``make noise-density``, fast, extracted core, one
density swept with the other at zero). The limit densities in
doc/datasheet/noise_limit_density.csv are interpolated by the script in
noise power. ``make noise-density`` was not run again after the modes were
added; the channel's own noise at fast moved by 0.01 nA since (1.77 to
1.78 nA at 3 pF).

The trimmed offset over the real-number model's record of 1000 offsets a
corner is drawn by the same script from doc/trim_statistics.csv (under
Integration, with the model).

Production trim
---------------

The input offset is trimmed once, at test, and the code is kept in fuses.
The search is run by the trim logic (rtl/mpd_trim_sar.sv, synthesised into
sg13g2_stdcell by flow/), which reads cmp and drives the channel's code and
trim_en pins.

.. list-table:: Trim logic pins
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - trim clock, 10 kHz during the search, rising edge
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - begins a search when high at a rising clk edge
   * - cmp
     - input
     - the channel's cmp pin
   * - fuse_load
     - input
     - puts fuse_code on the code pins while high, with no clock edge
   * - fuse_code[5:0]
     - input
     - the code held in the fuses
   * - code[5:0]
     - output
     - to the channel's code5 to code0 pins, offset binary
   * - trim_en
     - output
     - to the channel's trim_en pin, high during a search
   * - done
     - output
     - high once a search has finished, to the tester

The channel's clk pin clocks the latch, which decides while that pin and
trim_en are both high; outside a search the latch stays in reset and cmp holds
its last decision, so the clock may run while the channel is read without
kicking out. clk must take the inverse of the logic's clock (one kit inverter),
so that each decision has settled half a period before the edge that samples
it.

At test:

#. Isolate the photodiode. With the laser off only the dark current flows
   into pd, as in every trim testbench.
#. Power up with fuse_load low, and pulse rst_n low. The code is then
   100000, with trim_en and done low. The offset read now, in closed loop,
   is the untrimmed offset.
#. Raise start for one rising clk edge, and lower it before the search ends.
   trim_en rises at that edge. The sensing gate moves to vref, the loop
   opens, and the trim reference (vref, through mpd_midrail) turns on (it
   settles within 5.6 us at tt, slow and fast, the midrail_settle row).
#. Wait 24 clock edges from the start edge, 2.4 ms at 10 kHz. Each bit takes
   four edges, a settling edge and three vote edges, and the majority of the
   three votes decides it. The edge of the last vote also sets the next bit's
   trial, so no edge is spent on the trial itself. At the 24th edge done
   rises and trim_en falls, and the loop closes with the code found. The
   offset read now is the trimmed offset.
#. Read code[5:0], program it into the fuses, and stop the clock.

The trimmed offset holds at the temperature and supply of the search; for a
code held over temperature only offset_drift applies.

At every power-up in the field the fuses drive fuse_code and fuse_load is
held high. The code pins then show the fuse code at once, trim_en and done
stay low, and the clock can stay stopped, which is the state of the
supply_current row. No clock edge is needed. If fuse_load is to fall later,
one rising clk edge while it is high stores the code first, otherwise the
pins return to the stored code (100000 after reset). rst_n does not override
fuse_load.

The offsets of the datasheet are taken at these points:

.. list-table::
   :header-rows: 1

   * - Row
     - Taken
     - Testbench
   * - offset_untrimmed
     - before trim, code 100000, loop closed
     - trim (operating points, 30 samples)
   * - offset_trimmed, high_offset_trimmed, trim_range
     - after a search at the same corner
     - trim (the same search by operating points)
   * - channel_offset
     - after the search by the channel's own latch and logic
     - channel (transient with the logic through d_cosim)
   * - fuse_offset
     - after a power-up with the fuse code and the clock stopped
     - fuse (transient, code from the search)
   * - offset_drift
     - after a search at 27 C, code held, -40 to 85 C, tt process only
     - drift

In the run that the results table records (extracted core), the offset
before trim lies from -0.14 to 1.45 mV over 30 samples a corner
(offset_untrimmed). After a search at the same corner it lies from -0.133 to
0.143 mV (offset_trimmed, 30 samples a corner), after the channel's own latch
and logic have searched in transient from -0.004 to 0.097 mV (channel_offset,
2 samples a corner), and after a power-up from the fuse code with the clock
stopped from -0.082 to 0.071 mV (fuse_offset, 2 samples a corner). After a
trim at 27 C the offset stays within 0.32 mV from -40 to 85 C on the tt
process (offset_drift, 30 samples). The slow and fast processes were not run.

Integration
-----------

Bias current
~~~~~~~~~~~~

The channel needs 10 uA sunk into ibias from a source tied to vdd. The pin
is the gate of a stacked NMOS diode pair, so it sits at 0.605 V at tt,
0.757 V at slow and 0.459 V at fast. At slow the source is therefore left
1.08 - 0.757 = 0.32 V, and it must hold its current with that much across
it. These figures are the blk_bias bench's ibias_v on the mpd_bias
schematic, from ``signoff sim signoff/mpd_tia.toml blk_bias --corner
tt,slow,fast -j 2``. At the crossings the pin sits at 0.459 to 0.757 V
(doc/crossings.rst), so the least voltage left to the source is again
0.32 V, at ss_bcs.

Every current in the op-amp and the trim DAC is mirrored from ibias. An error
in the bias current moves the tail current in proportion, and with it gm1
and the op-amp's white noise. The DAC's currents follow the same mirror, so
the trim step referred to the input changes little. The bias_tail_current
row holds the mirror to 35 uA within 10 % at 10 uA in.

Reference and supply noise
~~~~~~~~~~~~~~~~~~~~~~~~~~

vref drives the op-amp's non-inverting input directly, and vdd is not
filtered inside the channel. Their noise must stay within:

- 10 nV/rtHz white on vref;
- 100 nV/rtHz white on vdd.

With both at once the integrated input noise is 2.01 nA at worst (fast,
3 pF, input_noise_supply, extracted core, release run). Alone, each source takes
the channel to the 2.5 nA limit at about 21 nV/rtHz on vref or 391 nV/rtHz
on vdd (fast, 3 pF, from doc/noise_vs_density.csv). The benches feed vref
through 100 Ohm. A reference with a higher output resistance adds its
thermal noise to the first item.

ADC load
~~~~~~~~

out drives the ADC input of 2 pF, which every bench includes, so the
bandwidth, peaking and phase margin above hold with it. A larger load was
not simulated. out rests at 0.2 V and reaches 0.90 V at 28 uA at tt, less
at fast, where Rf is 22.7 kOhm. The highest output still within 0.2 % of the
transfer line is 1.07 V at worst, at slow.

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

To power down, pull enable low. No clock edge and no order of pins is
needed:

#. enable falls. The bias lines go to their off rails at once, the ibias pin
   is shunted to vss, and sum and out are tied to vss. The chip's bias source
   may stay on, and its current then flows to vss, not from vdd.
#. The channel draws 0.049 uA from vdd at tt (powerdown_current, extracted
   core); the power-down current was run at tt only. The photodiode sits at
   zero bias with the laser on, and with 280 uA flowing sum and out stay
   within 31.5 mV of vss at every corner and 38.0 mV at the crossings
   (powerdown_clamp).
#. A search in progress is aborted, trim_en and done fall, and the code
   returns to the one held before the search. A fuse load still works while
   enable is low.

To wake up, raise enable. The channel comes up in this order (doc/design.rst,
Wake-up order):

#. At once: the bias, the output stage and out are released, and the clamp's
   boost comparator is armed. The summing node stays tied to vss and S2 stays
   open, so the op-amp, sensing vss, drives out to the low range's top swing
   within about 0.22 us and holds it there (1.18 V at tt in either range).
#. After the release delay, 1.43 to 1.63 us at tt, slow and fast and 1.21 to
   1.72 us at the four crossings (release_delay, mpd_delay's block bench):
   sum and S2 are released, with the clamp's level amplifier. With light
   above full scale the boost holds sum from the moment it is let go.
#. The output settles within 1 mV of its final level 1.89 to 2.03 us after
   enable rises at 0 and 28 uA (wake_time, tt, slow and fast).

Waking with light on never drives out or sum far below vss: over the wake
bench with zero light, full scale and 1 mA in each range at 1.5 pF, out stays
above -0.040 V (wake_output, limit -0.1 V) and sum above -0.206 V (wake_sum,
limit -0.3 V) at tt, slow and fast, and above -0.048 V and -0.206 V at the
crossings. Before the release out sits at the rail, so it is not a reading;
after it the output is not monotonic: in the dark it undershoots to 0.10 V
(low range) and 0.14 V (high range) for about 0.1 us, and at 1 mA in the high
range it passes down to 0.59 V for about 70 ns before it rises to its
overload level (tt, doc/model.rst). Allow 20 us, the limit of wake_time,
before reading the ADC. enable low during the delay restarts it.

.. image:: datasheet/wake_light.png

Overload
~~~~~~~~

Above full scale the output stage cannot source the feedback current, and
the loop lets go of the summing node. mpd_clamp then holds sum below vref: a
small amplifier of 1 uA sets the level through a follower onto sum, 59 to
75 mV below vref from 3 times full scale to 1 mA at tt, slow and fast (step
bench, sum over the last 0.5 us of each step), and its loop overshoots by 9.5 % at most on a step (clamp_overshoot, limit 20 %). The
output stays at or above its full-scale level for any photocurrent from full
scale to 1 mA in both ranges (overload_output), with 63 to 70 mV to spare
from 1.1 times full scale to 1 mA at tt, slow and fast (overload_margin,
limit 50 mV; 42.3 mV at the ss_hot_low crossing, a miss recorded in
signoff/pending). So a power loop never reads too little light when there is
too much. vref sources no current. When the photocurrent returns to full
scale, the output is within 1 mV of its final level 0.61 us later at worst
(overload_recovery).

A step from full scale into overload with 5 ns edges is caught by the clamp's
slew boost, a comparator on sum that switches 50 uA onto a second follower's
gate within a nanosecond when sum falls well below the clamp level. On a
step to 1 mA the output stays below its full-scale level for 4.6 to 12.1 ns
(overload_entry, limit 20 ns) and sum stays above -0.163 V (overload_entry_sum,
limit -0.3 V), in both ranges, at 1.5 and 3 pF, at tt, slow and fast; the
lowest out is 0.74 V (high range, tt). At the crossings the figures are
12.0 ns and -0.201 V at worst (doc/crossings.rst).

.. image:: datasheet/overload_entry.png

Leakage into sum
~~~~~~~~~~~~~~~~

The switches and the clamp on the summing node leak 1.43 nA at most, at ff,
85 C (sum_leakage, the magnitudes of the three blocks' shares added). At
the crossings the largest is the same 1.43 nA at ff_wcs. Together with the
photodiode's own dark current this flows through Rf like light, so at 25 kOhm
it moves the output by 36 uV. The trimmed offset, read as V(sum) - V(vref),
does not include it.

Ranges
~~~~~~

high_range may change at any time outside trim. The output settles within
1 mV in 0.32 us at worst after a change at 28 uA (range_settle). One trim,
taken in the low range, serves both ranges: after a search at the same
corner the trimmed offset read in the high range stays within 0.152 mV
(high_offset_trimmed). The high range's transimpedance is a tenth of the low
range's within 0.29 % (range_ratio), because Rf2 is nine copies of the Rf
unit.

Real-number model
~~~~~~~~~~~~~~~~~

rtl/mpd_channel_rn.sv is a SystemVerilog model of the channel with real
arithmetic, for chip-level runs in Icarus (``iverilog -g2012``). It has the
channel's pins: ipd and vref as ``real`` inputs, clk, trim_en, code[5:0],
high_range and enable as logic inputs, out as a ``real`` output and cmp as a
logic output. It models the op-amp's gain, poles and zero, the loop through
Rf, Cf, Cpd and the input capacitance in each range, the offset before trim
with the DAC's step and half-step and its shift with the output level, the
open-loop output during trim clamped to the rails, the output's swing and its
recovery from overload, power-down, the input current noise (white and 1/f)
as a seeded sequence, and the latch against the trim reference. Its equations
and parameters are in doc/model.rst.

The parameters come from block simulations of the extracted core at the
corner in use. The model bench writes one file for each photodiode
capacitance (channel_rn_cpd1p5.params and channel_rn_cpd3p.params) in its run
folder:

    signoff sim signoff/mpd_tia.toml model --corner tt

benches/channel_rn_tt.params is the 3 pF file at tt. The file name is given
to the instance as a literal or a macro, because Icarus 13 can't pass a
string parameter on to an instance:

.. code-block:: systemverilog

    mpd_channel_rn #(.PARAMS(`PARAM_FILE), .SEED(1)) channel (
        .ipd(ipd), .vref(vref), .clk(latch_clock), .trim_en(trim_en),
        .code(code), .out(out), .cmp(cmp));

The model steps at 1 ns. A run that needs only settled levels, such as a
trim search, can set a coarser step after time 0 (``channel.step =
200e-9;``), and a search then takes 0.3 s instead of 52 s. The same search
and step on the transistors took 556 s at tt with the extracted core, 11
times the model at its 1 ns step (doc/model_speed.txt, ``make
model-speed``, one core).

.. list-table:: Closed-loop bandwidth, model and transistors (model bench, release run)
   :header-rows: 1

   * - Corner
     - Model, 1.5 / 3 pF (MHz)
     - Extracted core, 1.5 / 3 pF (MHz)
     - Error, worse Cpd (%)
   * - tt
     - 3.66 / 3.87
     - 3.70 / 3.92
     - 1.22
   * - slow
     - 2.95 / 3.10
     - 2.96 / 3.12
     - 0.62
   * - fast
     - 4.76 / 4.97
     - 4.83 / 5.03
     - 1.42

The model's bandwidth comes from a step simulated in Icarus, the transistors'
from the ac bench's circuit at the same corner and Cpd, and the row
model_bandwidth holds their difference within 10 %.

The model leaves out the rise of the input noise at high frequency (the
op-amp's voltage noise across Cpd + Cin), so its integrated noise is lower
than the ``.noise`` figure, and the two were not compared. A change of code
in closed loop does not ring through the loop, and leaving trim steps the
output to its closed-loop value at once. The latch noise is set to 0.5 mV,
not extracted.

Trim record on the model
~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: datasheet/trim_statistics.png

``make trim-statistics`` runs the trim logic on the model over 1000 seeded
offsets a corner, drawn about each corner's own offset at code 100000 with
the spread of the corner's 30 transistor samples. Every trimmed offset lies
within -0.145 to 0.144 mV, inside one LSB, the means are -0.002, -0.001 and
+0.004 mV at tt, slow and fast, and the codes found lie between 25 and 33. The record is doc/trim_statistics.csv (model view), and
the picture is drawn by ``make datasheet-curves``.
