Design review
=============

The plan was reviewed twice before design work, by reading it against the
specification and the kit's model cards. Nothing was simulated in either
review. The first review found R1 to R12, the second two cases about what the
rows leave unjudged (S1, S2). The first cut of the whole channel was then
read as a designer would and probed by single-bench runs, which found D1 to
D6. The landed channel, with its core drawn, its model and its datasheet, was
read once more and probed by short runs, which found E1 to E7. The plan of
the second range and power-down was reviewed on its own, with short schematic
decks, which found M1 to M7. The landed modes were read and probed by short
runs of the channel with the extracted core, which found F1 to F4, H1 and
H2, and the plan that repairs their transients was reviewed once more with
short decks, which found N1 to N6. The table keeps each failing case, its severity, the fix taken and the
run that covers it. A fix that could not be completed is stated as such, and
its row is in signoff/pending.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - Input-pair headroom at 85 C and 1.08 V: with the loads sized for
       -40 C, Vsd1 falls below 4Ut and the first stage loses its gain.
     - serious
     - Headroom derived at the four DC points (ss and ff, -40 and 85 C,
       1.08 V) with the long-L loads and the L = 1 um pair. In this kit Vsd1
       keeps 0.20 V or more above 4Ut + 10 mV at all four, so the pair is not
       binding. What binds at ff and 85 C is the load stack under Vgs3 and
       Vgs6 (D1 below, doc/design.rst).
     - saturation_margin (headroom bench at tt, slow and fast, M1 and M2
       included, doc/design.rst) and the crossing runs (doc/crossings.rst)
   * - R2
     - Trim residual at the fast corner: a truncating search plus
       (VDD/2 - 0.2 V)/A0 exceeds 0.4 mV.
     - serious
     - Half-step cell in the DAC, on while trim_en is high, so the search
       rounds. Offset read closed loop as V(sum) - V(vref). The open-loop
       gain of 70 dB is not reached: the first cut gives about 62 to 66 dB
       at out = 0.2 V, so the residual carries a positive shift of about
       0.2 mV. offset_trimmed is met at all three corners with 0.38 mV at
       worst, which is too little margin.
     - offset_trimmed, channel_offset; opamp_gain (pending)
   * - R3
     - M6 at the edge of triode with the output at 0.2 V.
     - serious
     - M6 runs at gm/Id near 15 instead of 10. Its saturation voltage is
       0.15 V at tt and 0.17 V at ff and 85 C, inside the 0.2 V it has, but
       above the 0.12 V aimed for. Wider M6 lowers Vgs6 under the cascode's
       need, so the two limits are traded (doc/design.rst).
     - headroom bench (vdsat6_v), opamp_gain, nonlinearity
   * - R4
     - fuse_load during a search corrupts the code and leaves the loop open.
     - serious
     - fuse_load has priority: it aborts a search, drops trim_en at once and
       loads fuse_code; start is ignored while it is high; reset gives code
       100000 with trim_en and done low.
     - tests/test_trim_sar.sv (make test-rtl); logic_bench (pending, needs
       the model)
   * - R5
     - The input pair does not fit four fingers a device.
     - serious
     - M1 and M2 are 240 um / 1 um, 24 fingers of 10 um each. The layout
       splits them into unit devices in a common centroid.
     - input_noise; input_noise on the extracted core (pending)
   * - R6
     - Transmission-gate noise under-budgeted at 1 kOhm.
     - minor
     - NMOS half 5 um / 0.13 um: 310 Ohm at worst (ss, 1.08 V, 85 C).
     - tgate_ron (project row)
   * - R7
     - Flicker under-budgeted.
     - minor
     - Budget of 170 nV/rtHz at 1 kHz taken; loads of 180 um2 each.
     - input_noise
   * - R8
     - Untrimmed offset sigma 0.6 to 0.9 mV, not 0.5 mV.
     - minor
     - Corrected figures used. The schematic gives a sigma of 0.32 mV over
       30 samples, with a systematic part near +0.6 mV.
     - offset_untrimmed, trim_range
   * - R9
     - Second pole lower at 85 C.
     - minor
     - Budgeted at 85 C. Phase margin is judged at every corner.
     - phase_margin
   * - R10
     - Trim votes taken before the output has crossed mid-rail.
     - minor
     - One edge of settling after each code change, then three votes.
     - channel (a whole search in transient)
   * - R11
     - The crossing list named the wrong case.
     - minor
     - Crossings are ff at 85 C and 1.08 V, ss at 85 C and 1.08 V with wcs
       passives, and passives against transistors.
     - crossing runs (pending, run once outside CI)
   * - R12
     - CI time of the faults too low.
     - minor
     - Faults are aimed at short benches.
     - faults (pending, none planted yet)
   * - S1
     - No row judges the channel's own trim, so a swapped latch polarity ends
       the search at code 0 with about 9 mV of offset while every row stays
       green.
     - serious
     - Project row channel_offset: channel.offset_mv, V(sum) - V(vref) after
       the latch and the logic have run their own search, within 0.4 mV at
       every corner on two mismatch samples.
     - channel_offset
   * - S2
     - Noise, bandwidth, peaking and the model's agreement are judged on the
       schematic only, so layout parasitics can move them unseen.
     - serious
     - mpd_core is drawn (doc/layout.rst). signoff/mpd_tia.toml lists it
       with its layout, so every row of the channel runs on the extracted
       core. signoff/mpd_core.toml holds its DRC, LVS and input_noise with
       the extracted core inside the channel. The real-number model is
       compared with the extracted core at every corner and both Cpd values.
     - every row of signoff/mpd_tia.toml, model_bandwidth among them;
       signoff/mpd_core.toml
   * - D1
     - Load stack at ff, 85 C: Vds3 0.157 V against Vdsat3 0.170 V, the
       output cascode 0.105 V against 0.142 V, Mc3 0.054 V against 0.146 V.
       Two NMOS saturation voltages do not fit under Vgs3 or Vgs6.
     - serious
     - Not fixed in the op-amp. Three recorded redesigns (M6 at 0.13 um, a
       stacked-diode mirror, level shifts into the mirror gate and M6) either
       left the stack short or saturated it at the cost of M2's output
       resistance, 6 to 10 dB of gain and phase margin
       (doc/failures/opamp_saturation_margin.rst). The trim shift that the
       low gain causes is carried instead by the half-step cell, which now
       steers into ld_a, so every trimmed sample lies within 0.25 mV at tt,
       slow, fast and the crossings (doc/crossings.rst).
     - saturation_margin (out of reach, -3.1 mV best), offset_trimmed,
       channel_offset
   * - D2
     - 22 nV/rtHz on vref or 400 nV/rtHz on vdd takes the input noise at
       fast with 3 pF to about 2.5 nA, and the noise bench had both
       noiseless.
     - serious
     - The noise bench adds a resistor's thermal noise through a controlled
       source on vref and on vdd, sized to 10 and 100 nV/rtHz at the
       corner's temperature. No filter on vref is added, because the row
       holds without one. ``make noise-density`` records the noise against
       each density at fast in doc/noise_vs_density.csv.
     - input_noise_supply; tests/test_noise_generators.py
   * - D3
     - fuse_code is taken only on a clock edge, so a power-up fuse load with
       the clock stopped leaves code 100000.
     - serious
     - fuse_load drives the code pins from fuse_code through a mux and
       holds trim_en and done low, without an edge. A rising clk edge while
       it is high also stores the code, which makes the load permanent. With
       the old logic, run once on a copy with the first 8.45 um DAC unit, the
       fuse bench read code 100000 and 0.47 to 0.83 mV at tt (0.85 to
       1.23 mV at fast). With the new logic the release run of
       signoff/mpd_tia.toml gives -0.175 to -0.009 mV over tt, slow and fast
       (doc/failures/fuse_load_needs_an_edge.rst).
     - fuse_offset (fuse bench at tt, slow and fast, two samples);
       tests/test_trim_sar.sv (make test-rtl); logic_bench
   * - D4
     - The loop bench typed Rf and Cf a second time.
     - minor
     - Rf and Cf are the cell mpd_feedback, used by mpd_channel and by the
       loop bench. The headroom bench, which rebuilds the channel around the
       schematic op-amp, is held to the same netlist.
     - tests/test_loop_netlist.py
   * - D5
     - The block benches ran in no row.
     - minor
     - Project rows at tt, slow and fast: bias_tail_current, dac_step,
       dac_monotonic, latch_decisions, latch_offset, midrail_level,
       midrail_settle, tgate_ron, saturation_margin.
     - signoff/mpd_tia.toml
   * - D6
     - Crossing runs kept the cold corner's dark current at 85 C.
     - minor
     - Each crossing corner carries the dark current of its temperature in
       its params. The bias compliance, 0.32 V left to the chip's source at
       slow, is stated in the datasheet (doc/datasheet.rst, Integration).
     - crossings/mpd_tia_crossings.toml, doc/crossings.rst
   * - M1
     - Overload folds the output back: above full scale sum falls until the
       NMOS devices on it with their gates at vss conduct from out through
       Rf2, and out settles inside the valid range.
     - serious
     - mpd_clamp: an amplifier skewed 1:4 drives an NMOS follower from vdd
       onto sum, which holds sum about n Ut ln 4 (36 to 55 mV, a hand
       estimate) below vref once the main loop lets go (doc/design.rst, Overload). A passive follower was rejected
       because its current cannot span a nanoampere of leakage to 1 mA in the
       few hundred millivolts available. sum stays at 0.03 V or above at
       1 mA, and vref sources no current.
     - overload_output (dc bench, both ranges, to 1 mA), overload_recovery
       (overload bench, both ranges)
   * - M2
     - powerdown_current cannot meet 1 uA with ibias fed from vdd and a
       mirror branch left on through the vbp pull-up.
     - serious
     - ibias is shunted to vss and the NMOS mirror gates pulled down in
       power-down, vbp pulled to vdd. The supply bench feeds ibias from its
       own source and judges vdd alone.
     - powerdown_current (supply bench)
   * - M3
     - The sum switch's leakage rises with L in this kit, so a long switch
       leaks 160 nA into sum.
     - serious
     - Minimum-length devices, and a T switch whose middle node sits on vref
       in operation, so the device on sum sees no drain-source voltage. A
       single 6 um device leaked 5.8 nA at ff and 85 C alone.
     - sum_leakage (leak bench at fast), powerdown_clamp at 280 uA
   * - M4
     - Aborting a search only at a clock edge misses a power-down shorter
       than one period, and the search resumes on a recovering output.
     - serious
     - enable low clears the search registers asynchronously, as rst_n
       does, drops trim_en and done, and the pins return to held_q, the code
       that stood before start. start is ignored while enable is low, and
       fuse_load still works (doc/blocks_latch_logic.rst).
     - tests/test_trim_sar.sv (a pulse between two edges in mid-search,
       start while enable is low), logic_bench, logic_reset with enable low
       through reset
   * - M5
     - The output slice's 20 % rule binds at slow, not at ff and 85 C.
     - minor
     - The slice is 1.5 times M6 and M7 rather than a copy, and M6 with M6b
       keep 28 % of their rest current at 280 uA at slow (headroom bench,
       slice_share_pct). The slice's rest current is bounded by
       high_supply_current (0.600 mA of 0.62 at tt).
     - high_output_swing, high_nonlinearity; headroom bench
   * - M6
     - Ron2 enters the gain as -Ron2/(Rf1 + Rf2).
     - minor
     - Taken as found: -0.14 to -0.25 % with Ron2 of 39 to 68 Ohm, and the
       range ratio is a row. Sensing at sum instead adds about +1.4 %, the
       planted fault fault_kelvin.
     - range_ratio, high_gain_typical; fault_kelvin
   * - M7
     - The high range's noise budget entries were off.
     - minor
     - The budget was measured from .noise per device at fast with 3 pF: the
       op-amp 8.7 nA (pair 7.4, loads 4.5), Rf2 4.0, the DAC 1.7, Rf1 1.3,
       TG3 1.2, total 9.9 nA against 12 (doc/design.rst).
     - high_input_noise
   * - E1
     - The model's trimmed offsets leave out the shift with output level.
     - minor
     - The linear a0 already carried the shift, but the real gain rises
       toward the latch's reference. The model bench now measures the
       reference, the shift from rest to it and the half-step cell's own
       shift at each corner, and the model's latch compares against the
       measured reference. ``make trim-statistics`` gives means within
       0.019 mV of the 30 transistor samples at each corner
       (doc/model.rst).
     - model bench; tests/test_model_rn.py, tests/test_model_trim_search.py
   * - E2
     - offset_trimmed and trim_range decide bits at an operating point, not
       by the latch's votes.
     - minor
     - Stated in doc/benches.rst (Trim). The latch's own offset moves the
       trip point by about 1 uV at the input.
     - doc/benches.rst
   * - E3
     - The benches' logic supply is noiseless, so noise on it through the
       DAC's switch gates is not in input_noise_supply.
     - minor
     - Stated in doc/benches.rst.
     - doc/benches.rst
   * - E4
     - The datasheet read as five edges a bit.
     - minor
     - Four edges a bit, 24 in all; the trial shares the last vote's edge.
     - doc/datasheet.rst, trim procedure
   * - E5
     - The model's noise was not compared with .noise.
     - minor
     - The model's noise is fitted from 1 kHz to 2 MHz and includes the
       op-amp's voltage noise shaped by the loop. Its integrated noise lies
       within 0.84 % of the noise bench's at tt, slow and fast (3 pF).
     - model_noise
   * - E6
     - The trimmed offsets are not centred: their mean is -0.114 mV at tt.
     - minor
     - The trim reference moved to vdd/4, near the rest level, and the
       half-step cell became half a unit into ld_b (means -0.003, -0.013 and
       +0.017 mV at tt, slow and fast, doc/failures/trim_residual_centring.rst).
       A reference that divides vdd still left a shift that differs with the
       supply, and a new draw missed at slow, so the reference is now vref
       itself, filtered in mpd_midrail, and the half-step cell one unit into
       ld_b: -0.006, -0.024 and +0.018 mV over 30 samples, centres of +0.002,
       -0.012 and +0.013 mV over 100
       (doc/failures/trim_mean_after_netlist_change.rst).
     - offset_trimmed_mean, offset_trimmed
   * - E7
     - The model's output has no rail, 25 V at 1 mA.
     - minor
     - The model holds its output between 0 V and the channel's output at
       1 mA, measured by the model bench at the same corner, and its summing
       node at or above the clamp's level. At 1 mA it reads what the
       transistors read in both ranges, and it recovers from overload within
       0.37 us, against 0.46 us for the transistors (doc/model.rst).
     - model bench (overload figures); tests/test_model_rn.py
   * - F1
     - A 5 ns step from full scale to 1 mA folds out back below full scale
       for 60 to 130 ns and takes sum to -0.43 V, because the clamp's gate
       slews at 1 V/us.
     - serious
     - A slew boost: a comparator skewed 1:27 on sum switches a 50 uA
       replica onto a second follower's gate, so the step is caught within
       a nanosecond. out stays below full scale for 4.6 to 12.1 ns and sum
       stays above -0.163 V over both ranges, 1.5 and 3 pF, tt, slow and
       fast (doc/design.rst, Entry into overload).
     - overload_entry, overload_entry_sum (step bench)
   * - F2
     - Waking with light on drives out to -0.35 V and sum to -0.47 V,
       because sum, out and S2 are released with the bias.
     - serious
     - mpd_delay releases sum and S2 1.40 to 1.63 us after enable, timed by
       a tenth of ibias into 2.2 pF; out is released at once and the boost
       is armed with the bias (doc/design.rst, Wake-up order). out stays
       above -0.040 V and sum above -0.206 V.
     - wake_output, wake_sum (wake_light bench); release_delay; the delay at
       the four crossings in doc/crossings.rst
   * - F3
     - overload_output is one sweep step past full scale, not a clamp margin.
     - minor
     - overload_margin: the lowest out from 1.1 times full scale to 1 mA over
       the output at full scale, the worse range, 63 to 70 mV.
     - overload_margin; tests/test_dc_post.py
   * - F4
     - The feedback cell gave about 40 Ohm for Ron2 at slow, the design notes
       66 to 68 Ohm.
     - minor
     - The comment gives 39 Ohm at fast to 68 Ohm at slow and at most 19 mV
       of bias shift at 280 uA, as the notes do.
     - circuits/mpd_feedback.sp, doc/design.rst
   * - H1
     - The channel bench stopped with "Timestep too small" at a clock edge
       on the first sample of seed 7 at tt (1.15 ms) and at slow with its
       search started elsewhere (1.6 ms), so channel_offset and channel_gain
       got no value; halving the largest step had only moved the stop.
     - serious
     - Each stop came where a kit cell began to switch with its input moving
       slowly against the step, and Newton then failed from that point at
       every step size; the device inside ngspice was not found. The latch is
       now clocked only during a search (it decided each period with one
       input device off, and kicked out), the clock and the logic's bridges
       have 100 ps edges, the start pulse lasts 150 us with its start as a
       parameter, the largest step is 200 ns (100 ns before it was halved), and the wake and supply
       benches, which stopped at the release of sum, set chgtol to 1e-16 C
       (doc/failures/channel_timestep_at_clock_edge.rst).
     - make channel-robustness: tt on two samples of seeds 7, 11 and 23, slow
       from five start times in one clock period, recorded in doc/benches.rst;
       the channel rows in CI
   * - H2
     - The high range's supply margin is 3 %: high_supply_current follows
       ibias, so 10 % more bias current would reach about 0.66 mA.
     - minor
     - No change. The class-A second slice sets both this margin and
       high_output_swing at fast, and a class-AB slice would change the
       output stage that every row of the high range was met with. The
       clamp's new paths add 2 uA at rest (0.593 mA at tt).
     - high_supply_current (0.62 mA at tt with the 10 uA ibias)
   * - N1
     - A clamp that reaches threshold in 20 ns still leaves out below full
       scale for about 60 ns, because S2 and TG3 conduct once sum is below
       -0.3 V.
     - serious
     - The boost catches sum before -0.3 V: sum's lowest point is -0.065 to
       -0.163 V after the 1 mA step.
     - overload_entry_sum
   * - N2
     - A threshold on vbp cannot say the bias is valid: settled vbp runs from
       0.55 V at slow to 0.94 V at fast.
     - serious
     - The release is timed by a current from vbp into a capacitor, read at
       vdd/2, 1.40 to 1.63 us at tt, slow and fast and 1.21 to 1.72 us at
       the crossings on the block bench.
     - release_delay; doc/crossings.rst
   * - N3
     - The release order alone does not hold sum with 1 mA in the high
       range, because the clamp is released from 0 V with sum.
     - serious
     - The boost comparator is armed on enable and trips on sum held at
       vss, so its follower's gate rises as soon as the hold lets go; out is
       released with the bias.
     - wake_sum, wake_output (1 mA case); fault_release_order
   * - N4
     - A larger tail into a smaller gate capacitor raises the gate's rest
       level, moves the clamp level and rings.
     - serious
     - The level amplifier keeps its 1 uA and 1 pF, now mirrored on both
       sides so the gate reaches 1 mA of drive. The gate rests at 14 mV at
       tt and 28 mV at ff and 85 C, the level lies 59 to 75 mV below vref (step bench, settled)
       from 3 times full scale to 1 mA, and the overshoot is at most 9.5 %.
       The loop is derived in doc/design.rst (Level loop).
     - clamp_overshoot; sum_leakage (2.26 nA at fast); overload_margin
   * - N5
     - out dips for a fraction of a nanosecond through Cf1 at the step's
       edge, so a full scale read at the step would count it.
     - minor
     - Full scale is the mean of out over the 100 ns before the step, less
       1 mV.
     - benches/step_post.py; tests/test_step_post.py
   * - N6
     - The supply current drawn while out waits for the release (0.56 to
       0.60 mA) must go.
     - minor
     - The level path is held off during the wait, so only the boost's
       50 uA replica flows into its gate's hold switch while sum is held.
       The channel draws 0.17 to 0.20 mA during the wait at tt in both ranges
       with zero light, full scale or 1 mA, less than at rest, because M6 is
       off with out at its rail (scratch copy of the wake_light deck saving
       the supply current).
     - doc/design.rst, Wake-up order (no row)

