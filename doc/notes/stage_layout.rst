Layout of the two RF stages
===========================

Each stage is drawn by one Magic script, layout/gersa_lna.tcl and
layout/gersa_drv.tcl. Both place the PDK's device generators through the
procedures of layout/draw.tcl (device, terminal, place, area, pin, via and
finish) and draw their cascode pair, with its gate resistor, its gate
spine and its cascode-gate bypass MIMs, with the one procedure that
layout/stage.tcl holds. Every position is computed from the placed cells'
terminals and extents, so a change of finger count or of a passive's size
moves the rest of the stage with it. You build both with ``make
build/layout/gersa_lna.gds build/layout/gersa_drv.gds``, and each script
prints its own Magic DRC count in build/layout/CELL.log.

Floorplan
---------

The stages sit side by side, the input stage at the left, with their
bottom edges on the decoupling block (gersa_decap), which holds Cin and Ccc
in one row under them. The mirror is assumed above the stages, so the bias
ports are on the top edges. Each stage has its ground rail along its bottom
edge and its cascode pair standing on that rail, with the RF ports next to
the pair.

=========== ====== ======= ================================================
gersa_lna   Edge   Metal   Position
=========== ====== ======= ================================================
in_match    bottom metal4  under C3, at the left
gate1       bottom metal3  the gate spine, just left of the pair
drain1      bottom metal4  the drain strap, 1 um right of the pair
vss         bottom metal2  the whole ground rail
vb_cs1      top    metal2  above R1
vb_cas1     top    metal4  above C1 and C2
=========== ====== ======= ================================================

=========== ====== ======= ================================================
gersa_drv   Edge   Metal   Position
=========== ====== ======= ================================================
gate2       bottom metal3  the gate spine, just left of the pair
drain2      bottom metal4  the drain trunk, 1 um right of the pair
rf_out      bottom metal3  under Cout's bottom plate, right of Rload2
vss         bottom metal2  the whole ground rail
vb_cs2      top    metal2  above Rg
vb_cas2     top    metal4  above Cbyp1 and Cbyp2
=========== ====== ======= ================================================

The input stage's drain current enters at drain1 and runs on a 3 um
metal4 strap straight into the drain bar. The load MIMs C4 to C6 hang off
that strap through a stub into their lowest top plate, so no direct current
passes the 0.52 um links between their top plates. The driver is drawn the
same way. Its drain trunk runs from drain2 to the drain bar and on up into
Cout, and the load resistors take their drain2 ends from a stub off the
trunk.

Cascode
-------

M1 and M2 are each one generator device of 4 um by 0.15 um fingers, 40 in
gersa_lna and 120 in gersa_drv, with shared diffusion. M2 stands on M1, so
that the upper edge of M1's substrate ring is the lower edge of M2's, and
M1's ring has its metal1 edge inside the ground rail. The odd strips of
both devices are the cascode node on one metal2 plate across both devices.
The even strips carry the source in M1, on a metal2 plate that runs down
into the rail, and the drain in M2, on a metal2 bar that a via array along
its whole length takes up to metal4.

Gate network
------------

Below L = 0.26 um the generator contacts each finger at one end only, top
and bottom in turn. The stages pass ``min_allc 0`` to the generator, which
gives every finger a poly contact at both ends, and move the ring 1.1 um
out (``set_y_to_guard``). At each end of each device the script then joins
the finger heads into one gate bus: a poly bar with two more rows of poly
contacts beyond the heads, an li bar with a row of mcon, and a metal1 bar
0.94 um wide. Metal1 straps 1.5 um wide join the two bars of a device at
its left and right ends. M1's straps are fed by via stacks (via1 and via2,
3 um long) from a metal3 bus 2 um wide over M1's lower half, from the gate
spine to the far strap, so each bar is fed from both ends and each finger
from both of its ends. M2's straps are fed the same way from a metal3 bus
1 um wide above M2, which carries vb_cas.

The table is a hand calculation (estimate) of the gate network of M1 from
the spine to the channel. Sheet and contact resistances come from the
extraction section of $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech: poly
48.2 ohm/sq, licon on poly (pc) 152 ohm, li 12.8 ohm/sq, mcon 9.3 ohm,
metal1 0.125 ohm/sq, via1 4.5 ohm, via2 3.41 ohm and metal3 0.047 ohm/sq.
The contact counts were read from build/layout/CELL.gds at a2ed8af: 160
licon and 93 mcon in each bar of gersa_lna (40 heads and two rows of 60),
466 licon and 279 mcon in each bar of gersa_drv, and 21 via1 and 10 via2
in each strap's stack. Each item is weighted by the square of its share of
the gate current, so a part that carries half the current counts a
quarter.

======================================== ========================================== ========= =========
Item                                     Basis                                      gersa_lna gersa_drv
======================================== ========================================== ========= =========
Finger poly over the channel             4 / 0.15 = 26.7 sq, 1285 ohm, fed from     2.68 ohm  0.89 ohm
                                         both ends R / 12 = 107 ohm a finger
Poly neck, diffusion edge to head        0.11 um of 0.15 um poly, 35 ohm an end,    0.44 ohm  0.15 ohm
                                         18 ohm a finger
Poly contacts                            a head's licon (152 ohm) beside three bar  0.73 ohm  0.24 ohm
                                         licons behind about 0.9 sq of poly,
                                         58 ohm an end, 29 ohm a finger
mcon                                     9.3 ohm / 93 a bar, two bars in parallel   0.05 ohm  0.02 ohm
Metal1 bars                              0.94 um wide, 19.8 um (gersa_lna) or       0.11 ohm  0.32 ohm
                                         58.2 um (gersa_drv), fed from both ends
                                         R / 12, two bars in parallel
Metal1 straps                            1.5 um wide, 1.6 um to the lower bar and   0.07 ohm  0.07 ohm
                                         3.6 um to the upper, a quarter of the
                                         current in each
Strap via stacks                         21 via1 (0.21 ohm) and 10 via2 (0.34 ohm), 0.28 ohm  0.28 ohm
                                         half the current in each
Metal3 bus to the far strap              2 um wide, 21.3 um or 59.7 um, half the    0.13 ohm  0.35 ohm
                                         current
Spine to the near strap                  about 0.6 sq of metal3                     0.03 ohm  0.03 ohm
Total                                                                               4.5 ohm   2.4 ohm
Budget (GERSA architecture, Budgets)                                                5 ohm     5 ohm
======================================== ========================================== ========= =========

Against the previous scripts, which fed the bars from the left strap only
and each finger from one end, the plan review's estimate was about 16 ohm
for the input stage and 10 ohm for the driver. Most of what remains in the
input stage is the poly of its 40 fingers, which only more fingers of a
shorter width could lower. The capacitance-only extraction cannot see any
of these resistances.

Current density
---------------

The limits come from the technology LEF
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
(DCCURRENTDENSITY AVERAGE, Iavg_max at Tj = 90 C): metal1 and metal2
2.8 mA/um, metal3 and metal4 6.8 mA/um, mcon 0.36 mA, via1 0.29 mA, via2
and via3 0.48 mA a cut. The LEF gives no limit for li or licon. ``signoff sim
-j 1 signoff/gersa.toml supply --corner ff_hot --samples 0`` at 923c397
(both stages extracted, 85 C and 1.98 V) gave stage1_ma = 2.27 mA and
stage2_ma = 6.29 mA. The tables size for 3.0 mA and 8.0 mA, about 1.3
times those figures, as a margin for a mismatch sample that runs high.
Cut counts were read from build/layout/CELL.gds at a2ed8af.

gersa_lna at 3.0 mA:

================================= ====================================== ============ ============
Path                              Drawn                                  Density      Limit
================================= ====================================== ============ ============
Ground rail, if fed from one end  4 um of metal1 and 4 um of metal2      0.38 mA/um   2.8 mA/um
Rail via1                         2672 cuts                              0.001 mA     0.29 mA
Source plate (metal2)             19.6 um wide                           0.15 mA/um   2.8 mA/um
Source strip (metal1)             0.23 um, 0.15 mA (two fingers)         0.65 mA/um   2.8 mA/um
Source strip via1                 4 cuts a strip                         0.04 mA      0.29 mA
Source strip mcon                 11 a strip                             0.014 mA     0.36 mA
Drain bar via2, via3              196 and 144 cuts                       0.02 mA      0.48 mA
Drain strap and port (metal4)     3 um                                   1.0 mA/um    6.8 mA/um
================================= ====================================== ============ ============

gersa_drv at 8.0 mA:

================================= ====================================== ============ ============
Path                              Drawn                                  Density      Limit
================================= ====================================== ============ ============
Ground rail, if fed from one end  4 um of metal1 and 4 um of metal2      1.0 mA/um    2.8 mA/um
Rail via1                         3160 cuts                              0.003 mA     0.29 mA
Source plate (metal2)             58.0 um wide                           0.14 mA/um   2.8 mA/um
Source strip (metal1)             0.23 um, 0.13 mA (two fingers)         0.58 mA/um   2.8 mA/um
Source strip via1                 4 cuts a strip                         0.03 mA      0.29 mA
Source strip mcon                 11 a strip                             0.012 mA     0.36 mA
Drain bar via2, via3              580 and 432 cuts                       0.02 mA      0.48 mA
Drain trunk and port (metal4)     3 um                                   2.7 mA/um    6.8 mA/um
================================= ====================================== ============ ============

The rail rows assume that the whole current leaves at one end of the rail
and splits evenly between the two metals; the port spans the whole bottom
edge, so a ground strap that meets it along its length sees far less. The
drain strips carry the same current as the source strips, through the same
contacts.

Passives
--------

Each group of equal MIMs (C1 and C2, C4 to C6, Cbyp1 and Cbyp2, Cload1 to
Cload3) is one generator array stacked vertically, which joins the top
plates and the bottom plates itself. Every ground plate reaches the rail on
metal3 through a via2 array. Each resistor stands on the rail with 0.6 um
of clearance, and a head that goes to ground runs down to the rail on
metal1. A metal4 strap that enters a MIM's top plate stays at least 2.5 um
inside its right edge, clear of the metal4 strip that carries the bottom
plate.

Results
-------

``signoff run signoff/CELL.toml --only drc,lvs,pex -j 1`` at acbda1a:

=============================== ================== ==================
Figure                          gersa_lna          gersa_drv
=============================== ================== ==================
Size                            108.2 by 101.4 um  129.7 by 101.4 um
Area                            10974 um2          13149 um2
DRC (KLayout and Magic)         0 errors           0 errors
LVS                             match              match
Extracted wiring capacitance    613 fF             889 fF
=============================== ================== ==================

``signoff run -j 1 signoff/gersa_lna.toml`` at 923c397 and ``signoff run
-j 1 signoff/gersa_drv.toml`` at acbda1a each ended in SIGNOFF PASS, with
the stage extracted (capacitance only) and every other block from its
schematic. gersa_lna's layout is the same at both commits. The planted
missing-via fault was caught by LVS of gersa_drv. The driver's run took
17 min for its five compression corners.

======== ========================== ==================================
Corner   S11 (gersa_lna extracted)  Compression (gersa_drv extracted)
======== ========================== ==================================
tt       -15.8 dB                   0.20 dB
ss_hot   -10.6 dB                   0.17 dB
ss_cold  -11.1 dB                   0.09 dB
ff_hot   -26.1 dB                   0.19 dB
ff_cold  -24.6 dB                   0.24 dB
limit    at most -7 dB              at most 1 dB
======== ========================== ==================================

Both stages extracted together
------------------------------

``signoff sim -j 1 signoff/gersa.toml sparams --corner tt`` simulates both
stages from their layouts and the bias, mirror and decoupling blocks as
signoff/gersa.toml gives them (bias and mirror from their layouts,
gersa_decap from its schematic). It was run on this layout and on a
worktree of 64a61e5, the previous stage layouts, with the same build of
every other block.

=========================== ========== ========== ===============
Figure at tt                64a61e5    acbda1a    All schematics
=========================== ========== ========== ===============
S21 at 2.44 GHz             18.14 dB   17.67 dB   18.07 dB
Worst S11 in band           -16.11 dB  -14.74 dB  -20.97 dB
Least K                     3.304      3.472      3.733
Worst S12 in band           -36.66 dB  -36.66 dB  -36.84 dB
Worst S22 in band           -19.11 dB  -19.33 dB  -15.27 dB
S21 one sigma, ten samples  0.896 dB   0.893 dB
=========================== ========== ========== ===============

The last column is ``signoff sim -j 1 signoff/gersa.toml sparams --corner
tt --schematic --samples 0`` at a2ed8af. The new layout reads S21 about
0.5 dB lower than the previous one, because the gate buses add
capacitance: the extraction gives gate1 45 fF against 30 fF and gate2
118 fF against 67 fF (86 fF of it to vss and 29 fF to the cascode node).
Putting M1's gate bus on metal4 or replacing the metal2 plates over the
gate bars by one finger a strip each took less than 9 fF off gate2, so
most of it is the poly and metal1 of the bars themselves. The loss is
about what the lower gate resistance should return, since the plan review
estimates the old gate networks at about 0.4 dB of S21; a capacitance-only
extraction can show neither.

Input match after the redraw
----------------------------

With every block drawn, the gate bus and the decoupling block's wiring
add capacitance at the input, and the worst S11 at ss_hot rose to
-9.3 dB against the -10 dB that GERSA architecture, section Budgets,
designs for. The input match's shunt MIM C3 was therefore cut from
13.5 um to 12.5 um a side (about 0.37 to 0.32 pF), in the schematic and the
script alike. ``signoff sim -j 1 signoff/gersa.toml sparams --corner CORNER
--samples 0`` with all five blocks and the sequencer extracted, in the work
tree of the commit that makes the change:

======== ===================== =====================
Corner   C3 13.5 um            C3 12.5 um
======== ===================== =====================
tt       17.34 dB, -12.9 dB    17.51 dB, -16.8 dB
ss_hot   17.98 dB, -9.3 dB     18.29 dB, -11.8 dB
ss_cold  16.86 dB, -9.7 dB     17.16 dB, -12.4 dB
ff_hot   15.02 dB, -18.6 dB    15.10 dB, -25.6 dB
ff_cold  14.69 dB, -18.5 dB    14.77 dB, -23.9 dB
======== ===================== =====================

Each cell gives S21 at 2.44 GHz and the worst S11 from 2.40 to 2.48 GHz.
A sweep of C3 in copies of the extracted decks put the best S11 near 11 um,
but at 11 um and 11.6 um the script's placement met Magic's capm.11 or
shorted in_match to vss, so 12.5 um, which draws clean and matches, was
kept.
The smaller C3 narrows the input stage to 107.2 by 101.4 um (10872 um2).

Resistor models
---------------

Magic extracts each resistor as its fixed-width model
(sky130_fd_pr__res_high_po_5p73, _1p41 and _0p69), while the schematics
use sky130_fd_pr__res_high_po with W and L. An operating point at tt was
run on both forms. At 27 C the 5.73 um by 3.6 um load is 271.3 ohm against
271.6 ohm, and the 1.41 um by 3.2 um gate resistor is 1027 ohm against
997 ohm. From -40 to 85 C the fixed-width 5.73 um model rises 4.7 % and the
other form 3.2 %, so the gain change over temperature of an extracted
stage can differ from its schematic's.

Failures met while drawing
--------------------------

The first build of gersa_lna reported capm.11 in Magic's DRC, a MIM plate
0.80 um from the metal3 route of the cascode gate, where 1.34 um is needed
to unrelated metal3. The route was moved up by 0.6 um.

LVS then found vss split in two, because the ground rail had metal1 and
metal2 painted on top of each other with no via between them. A row of
via1 along the rail joins them.

LVS of the GDS also found all three resistors extracted as
res_generic_po, while the same cell read from its .mag matched. The script
had loaded Magic's DRC style before writing the GDS, and a GDS written
after that holds no RPM layer (86/20), so the resistors came back as plain
poly. The shared finish procedure writes the GDS before it runs DRC.

With both poly contacts on every finger, the heads of neighbouring fingers
stand 0.06 um apart in poly and 0.02 um apart in li, which breaks poly.2
and li.3. The gate bus paints poly and li across the heads, so each end of
a device is one bar.

In the redrawn gersa_lna, LVS found drain1 shorted to vb_cas1: the metal4
strap from M2's gate bus to C1 and C2 was 2 um wide and overlapped the
drain's metal4. The strap is now 1 um wide and 0.5 um clear of it. In
gersa_drv, LVS found gate2 shorted to vss, because the bypass MIMs' ground
strap ran down the left edge over Rg's metal3. Rg now stands 2.6 um in from
the edge. Magic's DRC then reported capm.11 and met3.2 between Cout's
bottom plate and the right end of M2's metal3 bus, so Cout stands 1.5 um
above the pair as well as above the load resistors.
