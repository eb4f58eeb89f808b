StrongARM latch and trim logic
==============================

The latch (mpd_latch) reads the open-loop op-amp output against the trim
reference (vref, through mpd_midrail) during trim, and the trim logic (mpd_trim_sar) turns its decisions into the
six-bit DAC code. Every figure below comes from the schematic, with
`signoff sim signoff/mpd_tia.toml BENCH` on the named testbench at the named corner. The corners are tt
(1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V,
85 C, bcs passives).

Latch (mpd_latch)
-----------------

The latch is a StrongARM stage with an NMOS input pair of long L and an SR
latch of two kit NAND gates. It evaluates while clk is high and resets while
clk is low. When inp is above inn, out_p falls first and sets q to 1. During
reset both out_p and out_n are precharged high, so the NAND pair holds q until
the next evaluation. A kit buffer sits between each StrongARM output and its
NAND input, because a NAND input loaded the outputs unequally with the state
that q held (doc/failures/latch_sr_load_hysteresis.rst).

With clk held at either level there is no path from vdd to vss. In reset the
tail switch is off, and after a decision each side has one device of its
inverter pair off.

=========== ============== ==================================================
Device      W / L (um)     Reason
=========== ============== ==================================================
xm1, xm2    4 / 2          long L for matching; larger area raised the kick
                           from the tail (doc/failures/latch_kickback_offset.rst)
xm0         2 / 0.5        tail switch
xm3, xm4    1 / 0.5        cross-coupled NMOS, L above minimum for matching
xm5, xm6    1 / 0.5        cross-coupled PMOS
xm7 to xm10 0.5 / 0.13     precharge of the outputs and of the pair's drains
xbp, xbn    sg13g2_buf_1   isolate the StrongARM outputs from the SR latch
xs, xr      sg13g2_nand2_1 SR output latch
=========== ============== ==================================================

The testbench benches/blk_latch.sp clocks the latch from a 10 kHz pulse
source with 5 ns edges through a kit inverter. The op-amp output is taken as
50 kOhm open loop with the ADC's 2 pF, and the reference as the Thevenin
view of mpd_midrail (200 kOhm, 4 pF) at vref. Seven evaluations step inp by
-10, +10, -10, +1, -1, +1 and -1 mV about the reference. A bisection of 12 single evaluations
then finds the input offset, and two more evaluations are taken 1 mV either
side of it. The idle current is read from a transient with the clock stopped
in each phase.

=================================== ======== ======== ========
Figure (blk_latch)                  tt       slow     fast
=================================== ======== ======== ========
decision at +10 / -10 mV            1 / 0    1 / 0    1 / 0
decision at +1 / -1 mV              1 / 0    1 / 0    1 / 0
decision at trip point +1 / -1 mV   1 / 0    1 / 0    1 / 0
delay at +10 / -10 mV (ns)          18/23    378/590  5.8/6.4
offset_mv                           0.42     -0.05    0.79
kickback_mv (common mode)           1.4      0.3      3.1
kickback_diff_mv                    0.7      0.2      1.6
idle current, evaluate (nA)         1.00     0.05     45.0
idle current, reset (nA)            0.66     0.02     34.4
=================================== ======== ======== ========

These figures are with the reference at vref, 0.2 V, and chgtol at 1e-16 C
in the bench (``signoff sim crossings/mpd_tia_crossings.toml blk_latch
--corner tt,slow,fast,ff_hot_low,ss_hot_low,ss_bcs,ff_wcs``, schematic; the
crossings are in doc/crossings.rst). The input pair then runs below
threshold, which slows the decision at slow to some 0.6 us, still far inside the half period of 50 us, and shrinks the kickback
and the offset. With the reference at vdd/4 the offset was 0.98, 0.25 and
1.71 mV, the delay at +10 mV 3.5 and 29 ns at tt and slow, and the common-mode
kickback 3.6, 1.1 and 7.0 mV; at mid-rail the offset was 2.46, 1.88 and 3.09
mV and the kickback 13.9, 8.7 and 19.5 mV. Referred to the op-amp's input
through its open-loop gain, the latch's offset is under 1 uV, far below a
trim step.

The offset without mismatch (-0.05 to 0.79 mV) is a dynamic offset. The kick from
the tail lands on 2 pF at inp and on 4 pF at inn, so inp dips further at the
moment of decision; with the reference at vdd/4 this made the fixed +1 mV
input read 0 at fast. It is a fixed shift of the trip point, and the decisions 1 mV either side of the
measured trip point are correct in every run. Ten samples at tt
(``--samples 10``, with the reference at mid-rail) gave a mean offset of
2.6 mV with a sigma of 3.5 mV, and every sample decided correctly 1 mV either
side of its own trip point. In trim the latch offset is divided by the op-amp's open-loop gain
near the rest level (63 dB or more in the loop bench), so even 10 mV stays near 7 uV at
the op-amp input.

Trim logic (mpd_trim_sar)
-------------------------

rtl/mpd_trim_sar.sv is a state machine with the states IDLE, SETTLE, VOTE and
FINISHED, clocked on the rising edge of clk with an asynchronous active-low
reset. It stays powered when the channel is powered down, and enable clears a
running search without a clock edge.

========== ====== ===================================================
Port       Dir    Function
========== ====== ===================================================
clk        in     trim clock, 10 kHz, rising edge
rst_n      in     asynchronous reset, active low
start      in     begins a search when sampled high in IDLE or FINISHED
cmp        in     latch q, 1 while the op-amp output is above the trim reference
fuse_load  in     loads fuse_code, over everything but reset
fuse_code  in     6-bit code from the fuses
enable     in     high for on; low clears the search asynchronously
code       out    6-bit DAC code, offset binary
done       out    high once a search has finished
trim_en    out    high during a search, switches the channel into trim
========== ====== ===================================================

Reset sets code to 100000 with done and trim_en low. A start sampled high
sets trim_en, clears done and sets code to 100000 as the trial of bit 5. Each
bit then takes four edges:

#. the trial edge, where the bit is set to 1 (for bit 5 it is the start edge);
#. a settle edge, where cmp is ignored;
#. three vote edges, where cmp is sampled.

On the third vote the bit is kept when at most one vote was 1, and cleared
when two or three were 1, because cmp = 1 means the code is too high. The same
edge sets the next bit as its trial. After bit 0 the logic enters FINISHED
with done high and trim_en low, and code holds. A search takes 24 edges from
the start edge, 2.4 ms at 10 kHz. A start still high in FINISHED begins a new
search, so start must be a pulse shorter than the search.

The code sits in two registers. code_q holds the trial and then the result
of a search, and the pins show it from the start edge until the search is
cleared. held_q is the code outside a search: 100000 after reset, a fuse code
stored by an edge, or the last result, which it takes on the same edge as
code_q. Only rst_n clears held_q, and a start leaves it alone, so during a
search it holds the code that stood when start was taken.

fuse_load takes priority over the search and needs no clock edge, because the
trim clock is normally stopped after power-up. While it is high, the code pins
show fuse_code through a mux, and trim_en and done are held low. A rising clk
edge while it is high also stores fuse_code in held_q, returns the state to
IDLE and clears done, so the code outlives the pin. start is ignored
while fuse_load is high, and a search needs a new start after it falls.
Reset does not override the mux, so a fuse code held through reset stays on
the pins.

The datasheet states the two ways to use fuse_load:

- hold fuse_load high for as long as the fuse code is used, with or without
  a clock;
- or give one rising clk edge while fuse_load is high, after which the load
  is permanent and fuse_load may fall.

With fuse_load falling before any edge, the pins return to the register's
value, held_q (100000 after reset, or the last search result).

Power-down
~~~~~~~~~~

enable is high in operation. The channel's power-down clamps out to vss, so a
search that only paused would vote on an output still recovering, and a
short power-down at 10 kHz may hold no clock edge. enable low therefore acts
on the search like rst_n, at once and without a clock:

- trim_en and done fall, and the state returns to IDLE;
- the pins return to held_q, the code held before start (a fuse code, a
  previous result or 100000), not to the reset value;
- start is ignored until enable is high again, and a search that was cleared
  needs a new start;
- with no search running, code does not change, so the trimmed offset after a
  wake-up is the one before power-down. done still falls.

fuse_load works as in operation while enable is low. It steers the pins to
fuse_code, and a rising clk edge stores the code in held_q, because a chip
may load its fuses while the channel is still powered down. The code then
holds through the wake-up.

The asynchronous clear of the search registers is rst_n AND enable. held_q
sits on rst_n alone, and the pins select it through a mux, so no register
loads a variable value asynchronously and synthesis needs only reset flops.
enable and rst_n should rise while start is low, because their release is
asynchronous to clk.

The Icarus testbench tests/test_trim_sar.sv checks the reset values and that
no output is x or z, nine searches against a comparator cmp = (code > target)
for targets 0, 63, 36, 1, 31, 32, 21, 42 and 36 (the last three with one
wrong vote out of each three, in first, second and third place), the length
of a search, a fuse load after bits 5 to 3 and after a finished search, start
under fuse_load, a reset in mid-search, the fuse code on the pins before any
edge, and a fuse load with the clock stopped followed by the one edge that
stores it. For the power-down it checks:

- an enable pulse of 30 us with no clock edge inside it, in the wait of bit 0
  after a finished search and in the settle of bit 4 after a stored fuse code,
  which drops trim_en and done at once, restores that code and does not
  resume;
- start held high through three edges while enable is low;
- a whole search after the power-down;
- a finished result through a power-down with edges, and a fuse load stored
  while enable is low;
- a reset while enable is low.

`make test-rtl` runs it and fails unless it exits cleanly and prints zero
failed. The last run printed ``466 passed, 0 failed``. A copy of the logic
that takes enable only at a clock edge, like fuse_load, misses 9 of the
checks, and one that ignores enable misses 36
(doc/failures/power_down_clocked_abort.rst).

Logic in ngspice
----------------

`make rtl` compiles the module alone into build/rtl/mpd_trim_sar.vvp. A deck
loads it with the d_cosim model through Icarus::

    .model trim_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mpd_trim_sar.vvp"]
    asar [ck_d rst_d start_d cmp_d load_d f5_d f4_d f3_d f2_d f1_d f0_d enable_d]
    + [c5_d c4_d c3_d c2_d c1_d c0_d done_d trim_d] trim_sar

The ports follow the module's order, inputs first, with each vector MSB
first. $ROOT is the project's root, set by the sign-off command. A path
relative to the project root does not work, because ngspice runs in its own
run folder. Inputs reach the logic through adc_bridge at vdd/2, and outputs
leave through dac_bridge into kit buffers (sg13g2_buf_1), never straight to an
analog pin.

benches/blk_sar_cosim.sp runs a whole search in transient. The 10 kHz pulse
source drives the logic clock through one kit inverter and the latch clock
through a second one, so the latch evaluates while the logic clock is low and
its q is settled half a period before the vote edge. The six code buffers
drive an R-2R ladder of rppd units (100 kOhm, 2R as two units) from the
buffers' supply, loaded with 2 pF of cap_cmim. The latch compares the ladder
with a target of vdd x 36.5 / 64 fed through 1 kOhm and 2 pF. enable is
held high from a source through 1 kOhm. An input that is high from time 0
does reach the logic through d_cosim, unlike one that is low
(doc/failures/dcosim_reset_event.rst). A copy of the deck with enable low
for 30 us at 1.36 ms, between two clock edges, ended with code 32, done 0 and
trim_en 0, the reset code that stood before start.

=========================== ====== ====== ======
Figure (blk_sar_cosim)      tt     slow   fast
=========================== ====== ====== ======
code                        36     36     36
code_expected               36     36     36
done                        1      1      1
trim_en after the search    0      0      0
search_ms                   2.4    2.4    2.4
=========================== ====== ====== ======

A run of 2.8 ms takes about 30 s of one core.

Fuse load in the channel
------------------------

The fuse bench (benches/fuse.py, command bench ``fuse``) first finds the
sample's trim code with the operating-point search of benches/trim.py. It
then powers the whole channel up in transient with the logic through
d_cosim: supplies ramped over 20 us, rst_n released at 30 us, the trim clock
stopped from power-up so that the logic never sees a rising edge, fuse_code
at the searched code and fuse_load high. The logic's enable is the channel's
own enable pin, which rises with the supply. It prints the code, the code read
back from the pins, trim_en and offset_mv, the average of V(pd) - V(vref)
from 160 to 200 us. The row fuse_offset holds offset_mv within 0.4 mV at tt,
slow and fast on two samples. The deck keeps the instance order of the
search's deck, so that both draw the same mismatch
(doc/failures/fuse_bench_mismatch_order.rst).

Figures from the fuse bench in ``signoff run signoff/mpd_tia.toml
--release`` (extracted core, 8.13 um DAC unit), and for the old logic from
``signoff sim signoff/mpd_tia.toml fuse --corner CORNER --samples 2`` on a copy
of the project with that logic and the first 8.45 um DAC unit:

======================= ================= ================= =================
Figure (fuse)           tt                slow              fast
======================= ================= ================= =================
code, pin_code          29 and 31         27 and 31         28 and 30
offset_mv               -0.175 to -0.009  -0.167 to -0.029  -0.121 to -0.066
offset_mv, old logic    0.471 to 0.827    not run           0.847 to 1.233
======================= ================= ================= =================

The old logic, which took fuse_code only on an edge, was run once in a copy of
the project and left 100000 on the pins, which gives the untrimmed offset.

Logic bench
-----------

benches/logic_bench.sv runs the trim logic around the channel's real-number
model (rtl/mpd_channel_rn.sv, tt parameter file benches/channel_rn_tt.params)
in Icarus, clocked at 10 kHz with the latch clock inverted from the logic
clock as in the channel deck, with enable and high_range connected to the
model. The model's step is raised from 1 ns to 40 ns. The far pole then lies
above Nyquist, where the model steps by backward Euler and stays stable, and
the whole bench takes about 80 s on one core, against 5.5 min at 10 ns with
the same 30 codes (and the same one failure with the planted fault).

The bench takes its reference from the model's own trip_offset, the input
offset at which the open-loop output meets the latch's trip with the
half-step cell on. An ideal search ends on the highest code below that trip,
clamped to 0 and 63. The tolerance is exact, or one code when the trip lies
within 0.05 LSB of a code boundary.

============================================ ====================================
Case                                         Checked against
============================================ ====================================
offsets of +12 and -12 mV                    code 0 and 63, with done
offsets at codes 0, 63, 32 and 31            the reference code
eight seeded offsets from -9 to +9 mV        the reference code
lsb at 0.8 and 1.25 times the extracted one  the reference code
one wrong vote a bit, in first, second and   the reference code, with the trip
third place                                  0.2 or 0.8 LSB from a boundary
latch offset of +5 and -5 mV, 2 mV rms noise the reference code
trim_en and done sequence                    trim_en on the start edge, done and
                                             trim_en together on edge 24, hold,
                                             a new start clears done
start during a search                        ignored, same code on edge 24
fuse_load in mid-search                      at once: trim_en low, fuse code on
                                             the pins; start ignored; no resume
reset during a search                        at once 100000, then a full search
enable pulse of 30 us after the settle edge  at once: trim_en and done low, the
of bit 0, after a search to code 38          code 38; no resume; then a full
                                             search
enable pulse of 30 us after the first vote   at once: the fuse code 11; no resume
of bit 5, after a stored fuse code
start while enable is low                    ignored, also once enable rises;
                                             then a full search
power-down after a finished search           code held at once and through six
                                             edges, done low, code held after
                                             wake-up
fuse load with the clock stopped             fuse code on the pins, output at
                                             that code within 1 mV
============================================ ====================================

In every search the pins are checked after each edge (trim_en high and done
low until edge 24). A failing case is listed by name and stays in the count.
The enable pulses fall 5 us after a falling edge and last 30 us, so no clock
edge lies inside them.

benches/logic.sh also runs the reset test (benches/logic_reset.sv) on the RTL
and at gate level on the routed netlist with the kit's standard-cell Verilog.
The test drives enable as a chip would at power-up: low through reset, still
low for 200 us after rst_n rises with the clock running, then high. It counts
the unknown output bits in each phase (reset_unknowns, powerdown_unknowns and
idle_unknowns), and logic.sh reports each as the worse of the two runs.
reset_unknowns also takes in the power-down phase, so the logic_reset row
sees an output left unknown while enable is low. Icarus rejects the cells'
specify blocks, so logic.sh writes a copy without them in which every
``delayed_`` net is joined to its pin. A missing netlist, a missing or
repeated figure line, a crash or a time-out (3000 clock edges) fails the
script.

With enable, the reset test in ``signoff sim signoff/mpd_tia.toml logic
--corner tt`` gave reset_unknowns = 0, powerdown_unknowns = 0 and
idle_unknowns = 0 on the RTL and on the routed netlist. The bench around the model gave failures = 0 of
cases = 30 in Icarus, run against the model before it took the high_range
and enable ports, so its enable pulses reached the logic alone. The bench
takes about 4.5 minutes of one core.

The planted fault tests/faults/sar_last_vote.patch decides each bit by its
last vote alone. It still applies to the logic with enable, and on the
patched logic the bench gave failures = 1 of 30, the case with the wrong
third vote (code 0 against 44). The fault is entered as fault_logic against
the row logic_bench. held_q takes bit 0 from the majority, not from code_q,
so under the fault only the code on the pins carries the last vote in bit 0.
