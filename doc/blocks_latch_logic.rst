StrongARM latch and trim logic
==============================

The latch (mpd_latch) reads the open-loop op-amp output against mid-rail
during trim, and the trim logic (mpd_trim_sar) turns its decisions into the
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
50 kOhm open loop with the ADC's 2 pF, and mid-rail as the Thevenin view of
mpd_midrail (100 kOhm, 4 pF). Seven evaluations step inp by -10, +10, -10,
+1, -1, +1 and -1 mV about mid-rail. A bisection of 12 single evaluations
then finds the input offset, and two more evaluations are taken 1 mV either
side of it. The idle current is read from a transient with the clock stopped
in each phase.

=================================== ======== ======== ======== ============
Figure (blk_latch)                  tt       slow     fast     tt, 2 samples
=================================== ======== ======== ======== ============
decision at +10 / -10 mV            1 / 0    1 / 0    1 / 0    1 / 0, 1 / 0
decision at +1 / -1 mV              0 / 0    0 / 0    0 / 0    0 / 0, 1 / 0
decision at trip point +1 / -1 mV   1 / 0    1 / 0    1 / 0    1 / 0, 1 / 0
delay at +10 / -10 mV (ns)          1.1/1.1  1.5/1.6  0.9/0.9  1.2/1.0, 1.0/1.1
offset_mv                           2.46     1.88     3.09     8.36, 0.09
kickback_mv (common mode)           13.9     8.7      19.5     13.9, 14.0
kickback_diff_mv                    7.0      4.7      9.4      6.9, 7.1
idle current, evaluate (nA)         1.00     0.05     45.0     0.95, 1.03
idle current, reset (nA)            0.78     0.02     40.7     0.86, 0.72
=================================== ======== ======== ======== ============

The offset without mismatch (2 to 3 mV) is a dynamic offset. The kick from
the tail lands on 2 pF at inp and on 4 pF at inn, so inp dips further at the
moment of decision. This is why the fixed +1 mV input reads 0 at every
corner. It is a fixed shift of the trip point, and the decisions 1 mV either
side of the measured trip point are correct in every run. Ten samples at tt
(``--samples 10``) gave a mean offset of 2.6 mV with a sigma of 3.5 mV, and
every sample decided correctly 1 mV either side of its own trip point. In trim the latch offset is divided by the op-amp's open-loop gain
at mid-rail (66 dB or more in the loop bench), so even 10 mV stays near 5 uV at
the op-amp input.

Trim logic (mpd_trim_sar)
-------------------------

rtl/mpd_trim_sar.sv is a state machine with the states IDLE, SETTLE, VOTE and
FINISHED, clocked on the rising edge of clk with an asynchronous active-low
reset.

========== ====== ===================================================
Port       Dir    Function
========== ====== ===================================================
clk        in     trim clock, 10 kHz, rising edge
rst_n      in     asynchronous reset, active low
start      in     begins a search when sampled high in IDLE or FINISHED
cmp        in     latch q, 1 while the op-amp output is above mid-rail
fuse_load  in     loads fuse_code, over everything but reset
fuse_code  in     6-bit code from the fuses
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

fuse_load takes priority over the search and needs no clock edge, because the
trim clock is normally stopped after power-up. While it is high, the code pins
show fuse_code through a mux, and trim_en and done are held low. A rising clk
edge while it is high also stores fuse_code in the code register, returns the
state to IDLE and clears done, so the code outlives the pin. start is ignored
while fuse_load is high, and a search needs a new start after it falls.
Reset does not override the mux, so a fuse code held through reset stays on
the pins.

The datasheet states the two ways to use it:

- hold fuse_load high for as long as the fuse code is used, with or without
  a clock;
- or give one rising clk edge while fuse_load is high, after which the load
  is permanent and fuse_load may fall.

With fuse_load falling before any edge, the pins return to the register's
value (100000 after reset, or the last search result).

The Icarus testbench tests/test_trim_sar.sv checks the reset values and that
no output is x or z, nine searches against a comparator cmp = (code > target)
for targets 0, 63, 36, 1, 31, 32, 21, 42 and 36 (the last three with one
wrong vote out of each three, in first, second and third place), the length
of a search, a fuse load after bits 5 to 3 and after a finished search, start
under fuse_load, a reset in mid-search, the fuse code on the pins before any
edge, and a fuse load with the clock stopped followed by the one edge that
stores it. `make test-rtl` runs it and fails unless it exits cleanly and
prints zero failed. The last run printed ``364 passed, 0 failed``.

Logic in ngspice
----------------

`make rtl` compiles the module alone into build/rtl/mpd_trim_sar.vvp. A deck
loads it with the d_cosim model through Icarus::

    .model trim_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mpd_trim_sar.vvp"]
    asar [ck_d rst_d start_d cmp_d load_d f5_d f4_d f3_d f2_d f1_d f0_d]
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
with a target of vdd x 36.5 / 64 fed through 1 kOhm and 2 pF.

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
at the searched code and fuse_load high. It prints the code, the code read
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
clock as in the channel deck. The model's step is raised from 1 ns to 10 ns,
which keeps its poles and zero below Nyquist and brings a search from about
a minute to a few seconds.

The bench computes its own reference from the model's equations. In trim the
output rests at vref + a0 (vos0 + lsb (code - 32) + lsb / 2), and the latch
trips at vdd / 2 + latch_offset, so an ideal search ends on the highest code
below the trip, clamped to 0 and 63. The tolerance is exact, or one code when
the trip lies within 0.05 LSB of a code boundary.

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
fuse load with the clock stopped             fuse code on the pins, output at
                                             that code within 1 mV
============================================ ====================================

In every search the pins are checked after each edge (trim_en high and done
low until edge 24). A failing case is listed by name and stays in the count.
benches/logic.sh also runs the reset test (benches/logic_reset.sv) on the RTL
and at gate level on the routed netlist with the kit's standard-cell Verilog,
and reports reset_unknowns and idle_unknowns as the worse of the two. Icarus
rejects the cells' specify blocks, so logic.sh writes a copy without them in
which every ``delayed_`` net is joined to its pin. A missing netlist, a missing or
repeated figure line, a crash or a time-out (3000 clock edges) fails the
script.

``signoff sim signoff/mpd_tia.toml logic --corner tt`` (RTL, and the routed
netlist for the reset test) gave failures = 0 of cases = 26, reset_unknowns = 0
and idle_unknowns = 0. The bench takes about 4 minutes of one core.

The planted fault tests/faults/sar_last_vote.patch decides each bit by its
last vote alone. On a patched copy of the project, benches/logic.sh
gave failures = 1 of 26, the case with the wrong third vote (code 0 against
44). The fault is entered as fault_logic against the row logic_bench.
