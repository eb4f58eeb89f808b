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
differences, so a resized netlist can't be drawn with old sizes. The trim DAC comes from
``draw_trim_dac()`` in layout/mpd_trim_dac.py, which returns the cell and its port boxes.

.. image:: mpd_core_layout.png
   :width: 60%

Floorplan
---------

The op-amp is 131.7 um by 103.8 um and the whole core 138.1 um by 168.6 um. From the bottom
of the op-amp up:

- the NMOS block in one p-tap ring, with the loads M3/M4 in the lower row and the cascode
  bias Mb2/Mb1, the cascodes Mc3/Mc4 and M6 in the upper one;
- the PMOS sources M5, M8 and M7 in their own n-well and n-tap ring;
- the input pair M1/M2 in its own n-well and n-tap ring.

The Metal3 spines run in a column right of the blocks. Rz and Cc sit right of the spines,
level with M6 and M7, and the trim DAC is placed under the op-amp.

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
a dummy at each end. M6 and the pair Mb2/Mb1 have a dummy on each side, and M5 and M7 one
at their ends of the row. Every dummy has its gate, source and drain on the rail of its
block, so LVS drops it. The script prints the centroid of each matched pair, and the offsets
of M1/M2, M3/M4 and Mc3/Mc4 are 0.000 um in x and y.

Wells and ties
--------------

Each block has a tie bar 1 um wide under, between and over its rows and one at each side
(ntap1 in the two n-wells, ptap1 around the NMOS). The side bars are separate PCells joined
on Metal1, and their buried n-layer is filled across the joints to meet NBL.b. A Metal2 rail
track runs over every horizontal bar. No point of a row is more than about 10 um from a
bar, against the 20 um of LU.a and LU.b. Both n-wells are at vdd, as are the bulks of every
PMOS in the schematic.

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
b5 to b0  Metal3                  DAC's lower edge, right corner
half      Metal3                  DAC's lower edge, right corner
========= ======================= ===========================================

mpd_opamp carries its own labels (vdd, vss, inp, inn, out, ld_a, ld_b, vbp) on the tops of
its spines.

Checks
------

The checks ran on scratch analog configurations under build/l1 (not committed), with the
three corners of signoff/mpd_core.limits.toml and one ``[[cell]]`` each. Their schematics
are copies of circuits/mpd_opamp.sp and circuits/mpd_trim_dac.sp without the cparasitic wire
loads, because those ideal elements have no drawn counterpart.

============================================================== ==================================
Run                                                            Result
============================================================== ==================================
``signoff run build/l1/opamp.toml --only drc,lvs,pex``         mpd_opamp: DRC 0 errors,
                                                               LVS match, 13676 um2
``signoff run build/l1/core.toml --only drc,lvs,pex``          mpd_core with the DAC: DRC 0
                                                               errors, LVS match (233 devices,
                                                               92 nets), 23279 um2
============================================================== ==================================

signoff does not run antenna rules, so we ran the kit's antenna deck on its own with
``python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
--path=build/layout/mpd_core.gds --topcell=mpd_core --antenna_only``, which reports no
violations. Density rules were not run, and the noise row of signoff/mpd_core.limits.toml
has not been run on the extracted core.

The extraction gives more wiring capacitance than the schematic's wire loads. The table sums
every capacitor on each net in the netlists that the two runs above extract
(build/signoff/opamp/netlists/mpd_opamp.spice and build/signoff/core/netlists/mpd_core.spice).
In mpd_core the DAC's own wiring adds to ld_a, ld_b and vbp.

====== ========================= ================== =================
Net    Schematic wire load (fF)  mpd_opamp (fF)     mpd_core (fF)
====== ========================= ================== =================
ld_a   20 + 20 (DAC)             116                184
ld_b   25 + 20 (DAC)             73                 135
tail   30                        87                 87
out    40                        68                 68
cz     5                         10                 10
inn    none                      61                 61
inp    none                      61                 61
vbp    20 (DAC)                  31                 151
====== ========================= ================== =================
