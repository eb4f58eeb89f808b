Layout of the op-amp core
=========================

mpd_core is drawn by layout/mpd_core.py, a klayout.db script that places the kit's PCells
(SG13_dev pmos, nmos, rppd, cmim, ntap1 and ptap1) one at a time and wires them by coordinates
taken from the PCells' own shapes. ``make layout`` runs it as ``klayout -zz -r layout/mpd_core.py``
and writes build/layout/mpd_core.gds with the top cell mpd_core, which holds mpd_opamp and
mpd_trim_dac. The same run writes build/layout/mpd_opamp.gds, the op-amp alone, for its own
check. ``make layout-png`` draws doc/mpd_core_layout.png.

The device sizes sit in one table at the top of the script. Every run compares that table
with circuits/mpd_opamp.sp (nets, W, L, fingers, Rz and Cc) and stops with a list of the
differences, so a resized netlist can't be drawn with old sizes. The trim DAC is drawn by
``draw_trim_dac()`` in the same script, which reads circuits/mpd_trim_dac.sp on every run,
stops on any line it cannot draw and on a cell whose ports or devices differ from the drawn
ones, and returns the cell and its port boxes.

.. image:: mpd_core_layout.png
   :width: 60%

Floorplan
---------

The op-amp is 140.4 um by 117.9 um and the whole core 146.8 um by 181.4 um. From the bottom
of the op-amp up:

- the NMOS block in one p-tap ring, with the loads M3/M4 and the switches S6off/S6 in the
  lower row and the cascode bias Mb2/Mb1, the cascodes Mc3/Mc4, M6 and M6b in the upper one;
- the PMOS block in its own n-well and n-tap ring, with the switches S7off/S7 in the lower
  row and the sources M5, M8, M7 and M7b in the upper one;
- the input pair M1/M2 in its own n-well and n-tap ring.

The Metal3 spines run in a column right of the blocks, high and highb first. Rz and Cc sit
right of the spines, level with the second stage, and the trim DAC is placed under the op-amp.

Every row has the same wiring. Each source and drain stripe goes up on Metal1 to a Metal2
track of its own net above the row, and the gates are joined by a poly strap under the
fingers and taken down on Metal1 to a Metal2 track below the row. A net that appears in more
than one row, and every port, has a Metal3 spine that meets its tracks with Via2. Rz and Cc
are wired on Metal4. Cc's bottom plate (Metal5) is out, and its top plate (TopMetal1) is cz,
taken through TopVia1 to a Metal5 island beside the capacitor.

Matching
--------

M1 and M2 are 24 fingers of 10 um by 1 um each, drawn as four units of six fingers a side.
The lower row is ABBA and the upper row BAAB, with a one-finger dummy at each end of both
rows. M3/M4 and Mc3/Mc4 are each two units of two fingers a side, interdigitated ABBA with
a dummy at each end. M6 with M6b and the pair Mb2/Mb1 have a dummy on each side, and M5 and
M7b one at their ends of the row. Every dummy has its gate, source and drain on the rail of its
block, so LVS drops it. The script prints the centroid of each matched pair, and the offsets
of M1/M2, M3/M4 and Mc3/Mc4 are 0.000 um in x and y.

Second output slice
-------------------

The slice that the high range switches in is drawn in the rows of the devices it copies.
M6b (nine fingers) stands right of M6 in the upper NMOS row, and M7b (30 fingers) right of M7
in the PMOS row. Each copy has the fingers of its original (10 um by 0.5 um) in the same
orientation, sees the same gradients along its row, and puts its drains on the row's out
track.

The gate switches sit under the device they drive:

- S6off and S6 at the right end of the load row, under M6b;
- S7off and S7 in a row of their own in the PMOS block, centred under M7b. The row adds
  about 9 um to the height of the block, which we accepted for a short g7b.

In each pair the two g6b (or g7b) stripes face each other. A Metal3 jumper at the gate stub
of M6b (or M7b) joins the switches' track to the gate track, so g6b and g7b stay a few um
long and have no spine. The switches' 0.13 um gates get a poly strap of 0.3 um, the least
that encloses the gate contact.

high and highb have spines of their own and are drawn at the minimum width of 0.2 um, because
at 0.4 um the metal on high broke the antenna ratio at the gates it drives
(doc/failures/slice_switch_antenna.rst).

With the slice on, out, vdd and vss carry about 0.6 mA. The 0.4 um Metal2 tracks and Metal3
spines are good for 0.8 mA, but a single via only for 0.4 mA (SG13G2 process specification,
section 2.15), so every track of these three nets meets its spine with two Via2.

Wells and ties
--------------

Each block has a tie bar 1 um wide under, between and over its rows and one at each side
(ntap1 in the two n-wells, ptap1 around the NMOS). The side bars are separate PCells joined
on Metal1, and their buried n-layer is filled across the joints to meet NBL.b. A Metal2 rail
track runs over every horizontal bar. No point of a row is more than about 10 um from a
bar, against the 20 um of LU.a and LU.b. Both n-wells are at vdd, as are the bulks of every
PMOS in the schematic.

Trim DAC
--------

A unit cell is an upright current source (0.5 um by 8.13 um) above its two switches, which
share their middle diffusion. The 64 units stand in two rows of 32 on a 2.5 um pitch. The rows
face each other across one channel of 14 Metal2 gate tracks, and the current sources lie on
the outer side of each row, next to an n-tap strip.

Each bit is placed a pair at a time, the two cells of a pair mirrored about the centre of the
array. The largest bit goes first, and each pair goes where its bit is least crowded, so the
centroids of bits 5 to 1 sit exactly at the centre and every bit spans the array. The lone LSB
cell and the half-step cell share the central pair. The two rows are mirror images of each
other, so every mirrored pair holds one current source of each current direction. A column of
full dummy cells closes both ends of the rows, and a row of current-source dummies lies beyond
the outer tie strips. Every dummy has all its terminals on vdd, so LVS drops it.

The half-step cell is one unit cell like those of the bits, with its outputs on vss and ld_b
and its gates on half and its complement. It takes the half-step place of the central pair, and
its matching does not matter, because an error in the half step only shifts every trimmed offset
by the same amount. It was two unit sources in series until the trim reference became vref
(doc/failures/trim_mean_after_netlist_change.rst); the upper source then stood in the dummy
place beyond the row's tie strip, which is a dummy again.

An ntap1 ring closes the n-well, and a ptap1 ring at vss surrounds the block. The seven kit
inverters (sg13g2_inv_1, read from the kit's standard-cell GDS) sit in the lower right corner
with their own taps. In each row ld_a and ld_b take the outer of the three output tracks, so
the two loads never run side by side.

========= ======= ===================================
DAC port  Metal   Place
========= ======= ===================================
vbp       Metal3  top edge
ld_a      Metal3  top edge
ld_b      Metal3  top edge
vdd       Metal2  top edge, left corner
b5 to b0  Metal3  bottom edge, right corner
half      Metal3  bottom edge, right corner
vss       Metal1  substrate-tie ring, lower left corner
========= ======= ===================================

Trim DAC connection
-------------------

Five Metal2 tracks run in a channel between the op-amp and the DAC (vss, vdd, vbp, ld_a and
ld_b), each joined to its op-amp spine and to the DAC's port by a Metal3 riser. The DAC's
vss port is on its lower left corner, so the vss link goes down the DAC's left side on Metal3.
The DAC's inputs b5 to b0 and half are taken as top-level ports where the DAC has them, on
Metal3 at its lower edge.

========= ======================= ===========================================
Port      Metal                   Place
========= ======================= ===========================================
vdd       Metal3                  top of its spine, right of the input pair
vss       Metal3                  top of its spine, level with the NMOS block
inp, inn  Metal3                  top of their spines, beside the input pair
out       Metal3                  top of its spine, level with M7
vbp       Metal3                  top of its spine, level with the sources
high      Metal3                  top of its spine, level with S7off and S7
highb     Metal3                  top of its spine, level with S7off and S7
b5 to b0  Metal3                  DAC's lower edge, right corner
half      Metal3                  DAC's lower edge, right corner
========= ======================= ===========================================

mpd_opamp carries its own labels (vdd, vss, inp, inn, out, ld_a, ld_b, vbp, high, highb) on
the tops of its spines.

Checks
------

``signoff run signoff/mpd_core.toml`` holds the drawn core to the kit's DRC deck, an LVS match
against circuits/mpd_core.sp with its children, and the input_noise row with the extracted core
inside the channel. Its results are in the README. While the two parts were drawn, each was
checked alone in a scratch analog configuration (not committed), against a copy of its schematic
without the cparasitic wire loads, which are gone from the committed schematics now that the
extracted netlist carries the wiring.

========================================= ====================================================
Run                                       Result
========================================= ====================================================
mpd_opamp alone, drc, lvs, pex            DRC 0 errors, LVS match (20 devices), 16557 um2,
                                          with the second slice
mpd_trim_dac alone, drc, lvs, pex         DRC 0 errors, LVS match (206 devices, 12 ports),
                                          6298 um2, with the first 8.45 um unit
``signoff run signoff/mpd_core.toml``     SIGNOFF PASS: DRC 0 errors, LVS match (226
                                          devices, 15 ports), pex 1255 fF of wiring,
                                          input_noise at most 1.78 nA rms (extracted),
                                          26624 um2, fault_layout caught by LVS, with
                                          the half-step cell as one unit cell
========================================= ====================================================

signoff does not run antenna rules, so we ran the kit's antenna deck on its own with
``python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
--path=build/layout/mpd_core.gds --topcell=mpd_core --antenna_only`` on the core with the
half-step cell as one unit cell, which reports no violations. Density rules were not run.

The extraction gives more wiring capacitance than the schematic's old wire loads. The table
sums every capacitor on each net in the extracted netlists of the op-amp alone and of mpd_core.
In mpd_core the DAC's own wiring adds to ld_a, ld_b and vbp.

====== ========================= ================== =================
Net    Schematic wire load (fF)  mpd_opamp (fF)     mpd_core (fF)
====== ========================= ================== =================
ld_a   20 + 20 (DAC)             123                190
ld_b   25 + 20 (DAC)             87                 147
tail   30                        94                 94
out    40                        111                111
cz     5                         10                 10
inn    none                      64                 64
inp    none                      64                 64
vbp    20 (DAC)                  35                 155
g6b    none                      15                 15
g7b    none                      34                 34
====== ========================= ================== =================

Own rule checks
---------------

layout/rule_checks.py measures two of the kit's rules on the GDS, flattened under its top cell,
and ``make rule-checks`` runs it on build/layout/mpd_core.gds (CI runs it with ``make test``).
For LU.b, N+ is Activ (1/0) without pSD (14/0) outside NWell (31/0), and a substrate tie is Activ
with pSD outside NWell. Every part of the N+ farther than 20 um from a tie is reported, where the
kit's deck flags only whole N+ shapes that miss its sized ties. For the spacing rules, we keep the
parts of each metal wider than the limit, by an opening of half the width, and measure the space
from every line to those parts over a parallel run above the limit, including notches inside one
polygon. The script prints each violation with its box in um and a count for each rule, ends
with a summary line, and exits with 1 on any violation. It exits with 2 when the file, the top
cell, Activ, pSD or Metal1 is missing, or when there is N+ but no substrate tie at all.
tests/test_rule_checks.py draws its own layouts, 5 nm inside and outside each limit with the
narrow line on all four sides, LU.b cases on both sides and on a diagonal, and missing inputs.

===== ================ ===================== =============== ==========
Rule  Layer            Line wider than (um)  Run above (um)  Space (um)
===== ================ ===================== =============== ==========
M1.e  Metal1           0.3                   1               0.22
M2.e  Metal2 to 5      0.39                  1               0.24
M1.f  Metal1 to 5      10                    10              0.6
TM2.b TopMetal2        5                     50              5
===== ================ ===================== =============== ==========

Drawn leaves
------------

The first two leaves of the channel are drawn, each by its own short klayout.db script in the
same shape as the core's: a device table checked against the leaf's netlist, placement, then
wiring by straight Metal rectangles, then pins. ``make layout`` runs them after the core and
writes build/layout/mpd_tgate.gds and build/layout/mpd_midrail.gds. Each has its own
configuration of kind analog (signoff/mpd_tgate.toml, signoff/mpd_midrail.toml), which CI
signs off with DRC, LVS, extraction and one row of the block's own bench on the extracted cell,
at the channel's tt, slow and fast corners. ``make rule-checks`` runs the own LU.b and
wide-metal checks on both. The channel's configuration still simulates both blocks from their
schematics.

=========== ================= ============================================ =====================
Leaf        Size (um)         Drawing                                      Sign-off
=========== ================= ============================================ =====================
mpd_tgate   5.06 x 12.06      NMOS (2 fingers) below the PMOS in its        DRC 0, LVS match,
                              n-well with an n-tap, a and b on two Metal2   tgate_ron 189, 304,
                              tracks, p-tap ring                            163 Ohm
mpd_midrail 73.1 x 58.6       kit inverter, switch, 200 kOhm rppd and       DRC 0, LVS match,
                              pull-down along the bottom, the four          midrail_level -0.01,
                              cap_cmim units in a 2 x 2 block with mid on   0.00, -0.62 mV
                              their top plates, p-tap ring
=========== ================= ============================================ =====================

The figures are from ``signoff run signoff/mpd_tgate.toml`` and ``signoff run
signoff/mpd_midrail.toml`` (extracted cells, tt, slow and fast). mpd_midrail's wire load (10 fF
on mid) was taken out of its netlist when it was drawn, because LVS can't match an ideal element;
the extraction gives 53.8 fF of wiring in the cell, which the channel's runs do not see yet.

Each script stops with its message and exit status 1 when the kit or a PCell is missing or its
device table disagrees with the netlist. KLayout exits 0 when a script raises SystemExit with a
message, so the scripts print the message and call ``sys.exit(1)``; layout/mpd_core.py did raise
SystemExit, and so exited 0 with no message when KLAYOUT_PATH did not name the kit or its table
disagreed with circuits/mpd_opamp.sp, and now stops the same way. tests/test_layout_scripts.py
runs the three scripts with PDK_ROOT at a path that does not exist, and on a copy of the netlist
with one device widened, and expects the failure, its message and no GDS.

A first drawing of the trim latch (mpd_latch) passed its own DRC, LVS and rows, but with its
wire loads taken out of circuits/mpd_latch.sp the channel's wake bench with light on lost its
operating point at slow (doc/failures/wake_light_operating_point.rst), so the latch stays a
schematic with its wire loads for now.
