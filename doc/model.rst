Real-number model
=================

rtl/mpd_channel_rn.sv models the channel for chip-level runs in Icarus
(``iverilog -g2012``). It has the channel's pins, with the photocurrent, vref
and out as ``real``, and reads its parameters from a file that the model bench
writes at each corner. The model runs at a fixed step with the bilinear
transform.

Equations
---------

The op-amp is

    A(s) = a0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2))

with wp1 solved inside the model from \|A(j wu)\| = 1, so the file gives a0,
the unity-gain frequency, the second pole and the zero. With
Zf = Rf / (1 + s Rf Cf), Zi = 1 / (s (Cpd + Cin)) and b = Zi / (Zi + Zf), the
closed loop is Zt = Zf A b / (1 + A b), which the model carries as one
third-order rational function in s:

    Zt = Rf a0 (1 + s/wz) / [(1 + s/wp1)(1 + s/wp2)(1 + s Rf (Cf + Cpd + Cin)) + a0 (1 + s/wz)(1 + s Rf Cf)]

and out = vref + Vos + Zt Ipd while trim_en is low.

The offset follows the DAC as drawn. I(ld_a) - I(ld_b) = (2 code - 63 + half)
Iunit, code 63 raises the closed-loop offset and code 0 lowers it, so

    Vos = vos0 + lsb (code - 32) + lsb/2 while trim_en is high

where vos0 is the closed-loop offset V(sum) - V(vref) at code 32 with the
half-step cell off. While trim_en is high the loop is open and the output is
vref + A(s) Vos, clamped to 0 and vdd. The first pole's state is clamped to
the same span, as the first stage saturates, so that the output leaves a rail
without a wind-up delay. The trim clock's latch evaluates while its clock pin
is high and holds its decision through reset, so the model sets
cmp = (out > vdd/2 + latch_offset + latch_noise x N(0,1)) on the rising edge
of clk.

The input current noise is white plus 1/f, density^2 = noise_white^2 +
noise_flicker / f. The white part is a seeded Gaussian sequence of
noise_white / sqrt(2 step) rms. The 1/f part is the sum of eight first-order
sections with corners a decade apart from 10 Hz, each of variance
ln(10) noise_flicker, which gives noise_flicker / f within about 1 dB between
the outer corners. The sequence is seeded by the SEED parameter.

The step is 1 ns. The bilinear transform maps a frequency f to
tan(pi f step) / (pi step), which is 0.3 % high at 30 MHz, above every
unity-gain frequency found (17.8 to 31.6 MHz). At the closed-loop bandwidth
(3 to 5 MHz) the error is below 0.01 %. A testbench may set a coarser step for
long trim runs (``dut.step = 200e-9``), because the search only reads settled
outputs.

Parameters
----------

Every name must be in the file once, one ``name value`` a line in SI units,
with ``#`` comments. A missing file, a missing or unknown name, a name given
twice or a line that does not parse stops the simulation with ``$fatal``.
Each value is a module-level ``real`` of the same name, which a testbench may
set after time 0 (``dut.vos0 = 1.5e-3;``). The coefficients are taken again
whenever one of them changes.

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
     - Block simulation in benches/model.py
   * - vdd
     - supply (V)
     - the corner's vdd
   * - a0
     - op-amp DC gain
     - open-loop AC of mpd_core with its bias cell, out resting near vref, loaded by
       mpd_feedback into Cpd, the latch and 2 pF, gain at 1 Hz
   * - f_unity
     - op-amp unity-gain frequency (Hz)
     - same run, the crossing of \|A\| = 1
   * - f_p2, f_z
     - op-amp second pole and zero (Hz)
     - same run, grid fit from f_unity/5 to 5 f_unity
   * - rf, cf
     - feedback resistor and capacitor
     - AC of mpd_feedback alone, Rf from the conductance at 1 kHz, Cf from the
       transfer admittance at 1 MHz
   * - cpd
     - photodiode capacitance (F)
     - the bench condition, 1.5 pF or 3 pF
   * - cin
     - capacitance of the summing node without Cpd and Cf
     - input admittance at 100 kHz of mpd_core's inn behind the sensing gate and
       the reference gate, with the wire loads, plus the feedback cell's own load
       on the summing node at 1 MHz
   * - vos0, lsb
     - closed-loop offset at code 32, offset step of one code (V)
     - operating points of the whole channel at codes 32, 0 and 63 as in
       benches/trim.py, lsb = (offset at 63 - offset at 0) / 63
   * - latch_offset
     - latch trip point above mid-rail (V)
     - transient of mpd_latch with a staircase of 0.25 mV steps on inp, source
       impedances as in blk_latch
   * - latch_noise
     - latch input noise (V rms)
     - not extracted, set to 0.5 mV, which is 0.2 uV at the op-amp's input
   * - noise_white, noise_flicker
     - input current noise (A/rtHz, A^2)
     - ``.noise`` of the channel as benches/ac.sp builds it at 3 pF, fitted
       from 1 kHz to 100 kHz
   * - step
     - fixed time step (s)
     - 1e-9

The fit of the noise leaves out the rise of the input noise at high
frequency (the op-amp's voltage noise across Cpd + Cin), so the model's
integrated noise from 1 kHz to 2 MHz is lower than the ``.noise`` figure.
In closed loop the offset is added as a DC term and a change of code does not
ring through the loop, and leaving trim steps the output at once to its
closed-loop value.

Use in a chip-level run
-----------------------

The model bench writes channel_rn_cpd1p5.params and channel_rn_cpd3p.params in
its run folder. benches/channel_rn_tt.params is the 3 pF file at tt. A
testbench gives the file name as a literal or a macro, because Icarus 13 can't
pass a string parameter on to an instance
(doc/failures/icarus_string_parameter.rst):

.. code-block:: systemverilog

    mpd_channel_rn #(.PARAMS(`PARAM_FILE), .SEED(1)) channel (
        .ipd(ipd), .vref(vref), .clk(clk), .trim_en(trim_en), .code(code),
        .out(out), .cmp(cmp));

The trim logic (rtl/mpd_trim_sar.sv) takes the inverse of the latch clock,
so that it samples cmp half a period after the latch decides, as in
benches/channel.sp. benches/model_trim.sv is such a testbench.

Bench
-----

The command bench ``model`` (benches/model.py, cells mpd_core, mpd_bias,
mpd_tgate, mpd_midrail, mpd_latch, mpd_feedback) runs the block simulations
above in its own run folder through $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
writes a parameter file for each Cpd, and simulates the model in Icarus
(benches/model_step.sv) with a 1 uA photocurrent step and the noise off. The
model's bandwidth is the first frequency 3 dB below DC of the transform of
the step response's differences, the definition that benches/ac.sp uses.
The bench then runs benches/ac.sp's own circuit at the same corner and Cpd
and prints:

- ``bw_mhz``, ``transistor_bw_mhz`` and ``bw_error_pct`` at the Cpd with the
  larger error, where bw_error_pct = \|model - transistors\| / transistors x 100;
- ``bw_cpd1p5_mhz``, ``transistor_bw_cpd1p5_mhz``, ``bw_error_cpd1p5_pct`` and
  the same for 3 pF;
- the extracted parameters (``opamp_a0``, ``opamp_f_unity``, ``rf_kohm``,
  ``cf_pf``, ``cin_pf``, ``vos0_mv``, ``lsb_mv``, ``latch_offset_mv``,
  ``noise_white_pa``).

One corner takes about 35 s on one core. tests/test_model_bench.py checks the
bandwidth against first- and second-order steps of known corner, the worst
of two errors in both orders, the op-amp fit on a known response, and that
garbled, missing or flat inputs fail. tests/test_model_rn.py runs
tests/model_response.sv on tests/cases/channel_rn_known.params and compares
the step response with the analytic one within 0.9 % of its final value,
checks the sign of the offset in both modes and of the latch's offset, and
that a missing, garbled, incomplete or unknown parameter file stops the run.

Results
-------

``signoff sim signoff/mpd_tia.toml model --corner tt,slow,fast -j 3``,
with the trim DAC's 8.13 um unit, mpd_core extracted by Magic, the other
cells on their schematics. signoff's line says "on the schematic" for these
runs, while the run's cells.spice holds mpd_core "extracted by Magic".

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - bw_cpd1p5_mhz (model)
     - 3.659
     - 2.947
     - 4.757
   * - transistor_bw_cpd1p5_mhz
     - 3.702
     - 2.964
     - 4.826
   * - bw_cpd3p_mhz (model)
     - 3.868
     - 3.100
     - 4.973
   * - transistor_bw_cpd3p_mhz
     - 3.916
     - 3.119
     - 5.028
   * - bw_error_pct (row model_bandwidth, at most 10)
     - 1.219
     - 0.624
     - 1.423
   * - opamp_a0
     - 2310
     - 2407
     - 1526
   * - opamp_f_unity (MHz)
     - 21.9
     - 31.6
     - 17.8
   * - rf_kohm / cf_pf / cin_pf
     - 24.98 / 1.950 / 0.992
     - 27.21 / 2.144 / 1.024
     - 22.73 / 1.756 / 0.971
   * - vos0_mv / lsb_mv
     - 0.593 / 0.241
     - 0.683 / 0.199
     - 0.988 / 0.287
   * - latch_offset_mv
     - 3.125
     - 2.125
     - 3.875

The planted fault fault_circuit_model (tests/faults/feedback_cf_double_area.patch,
Cf at twice its area) was run on a patched copy of the tree in
/tmp/model_fault. ``signoff sim signoff/mpd_tia.toml ac --corner C`` gives
bw_mhz of 1.701 / 1.749 at tt, 1.400 / 1.426 at slow and 2.128 / 2.215 at
fast (Cpd 1.5 / 3 pF), so the bandwidth row fails at tt and slow.
``signoff sim signoff/mpd_tia.toml model --corner slow`` on the same copy
reads Cf as 4.284 pF and gives bw_mhz 1.418 against 3.100 unpatched, with
bw_error_pct 0.575, so the model follows the cell.

Trim statistics
---------------

``make trim-statistics`` runs the model bench at tt, slow and fast for its
3 pF parameter file, then benches/model_trim.sv in Icarus. There the trim logic
(rtl/mpd_trim_sar.sv, with fuse_load held low) searches the code on the model
for 1000 offsets a corner, at a model step of 200 ns and a 10 kHz clock. The
untrimmed offsets are drawn with fixed seeds from a normal distribution with
the corner's own vos0 as its mean and the standard deviation of
offset_untrimmed over the corner's 30 samples in the datasheet's trim run
(``signoff sim signoff/mpd_tia.toml trim --corner tt,slow,fast --samples 30``,
extracted core): 0.356 mV at tt and slow and 0.350 mV at fast. The trimmed offset is read in
closed loop with the current noise off, as the trim bench's operating point
reads it. Every line is in doc/trim_statistics.csv.

.. list-table:: Trim on the model, 1000 offsets a corner
   :header-rows: 1

   * - Corner
     - Untrimmed (mV)
     - Trimmed (mV)
     - Trimmed sigma (mV)
     - Code
     - Code sigma
   * - tt
     - -0.40 to 1.88
     - -0.187 to 0.053
     - 0.071
     - 24 to 33
     - 1.49
   * - slow
     - -0.37 to 1.70
     - -0.157 to 0.042
     - 0.058
     - 23 to 34
     - 1.79
   * - fast
     - -0.09 to 2.39
     - -0.127 to 0.160
     - 0.083
     - 24 to 32
     - 1.26

.. list-table:: Histogram of the trimmed offset, 0.05 mV bins
   :header-rows: 1

   * - Bin (mV)
     - tt
     - slow
     - fast
   * - -0.20 to -0.15
     - 186
     - 38
     - 0
   * - -0.15 to -0.10
     - 179
     - 243
     - 111
   * - -0.10 to -0.05
     - 209
     - 228
     - 162
   * - -0.05 to 0
     - 207
     - 275
     - 178
   * - 0 to 0.05
     - 206
     - 218
     - 182
   * - 0.05 to 0.10
     - 14
     - 0
     - 170
   * - 0.10 to 0.15
     - 0
     - 0
     - 168
   * - 0.15 to 0.20
     - 0
     - 0
     - 30

Every trimmed offset lies within one LSB, well inside 0.4 mV. At the
nominal offset the model and the transistors agreed in a comparison made
with the first 8.45 um DAC unit. The model's search at
vos0 = 0.589 mV (the tt parameter file) ends at code 29 with -0.108 mV, and
``signoff sim signoff/mpd_tia.toml trim --corner tt --samples 0`` (extracted
core) gives 0.589 mV untrimmed, code 29 and -0.1065 mV trimmed. Over its 30
mismatch samples the trim bench gives -0.204 to 0.018 mV at tt with a code
spread of 1.44. That window sits about 0.03 mV lower than the model's,
because each sample also carries its own LSB and gain, which the model holds
at their nominal values.

Speed
-----

``make model-speed`` times the same sequence, a trim search and a 0 to 28 uA
step at tt, on one core (doc/model_speed.txt). The transistor transient
(``signoff sim signoff/mpd_tia.toml channel --corner tt --samples 0``,
extracted core, steps of 50 ns at most) took 556 s. The model took 52.0 s at
its 1 ns step, a ratio of 11, and 0.3 s at 200 ns, a ratio of about 1800. Icarus spends about 20 us a step on
the model, so a chip-level run that needs only settled levels should set a
coarse step.

Not run
-------

- The fault was not run through ``signoff run``, and model_bandwidth only in
  the three runs above, not in a full run of the configuration.
- The model's integrated noise has not been compared with the ``.noise``
  figure, and the latch noise is set, not extracted.
