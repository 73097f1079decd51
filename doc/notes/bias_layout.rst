Bias core layout
================

gersa_bias is drawn by layout/gersa_bias.tcl with the shared procedures of
layout/draw.tcl. ``make build/layout/gersa_bias.gds`` runs it, and the
script prints its core rows and its own Magic DRC count. The 1x, Kx and
output-copy fingers sit in one common-centroid array of shared-diffusion
strips at the RF fingers' size and pitch (W 4 um, L 0.15 um, 0.48 um), the
four core resistors lie below the array on wide straps, and every other
device sits around it at its schematic size. Each net is wired by its own
straps, whose positions are read from the placed cells.

Floorplan
---------

==========================  ===============================================  ============================================
Region                      Devices                                          Matching and wiring
==========================  ===============================================  ============================================
core array, centre          M1, M2, MO and 58 dummies in five rows of 40     point-symmetric, 1x pair in the middle
below the array             ROA, R1A, R1B, ROB at a 4.2 um pitch             common centroid, B A A B
left of the array           RC, the d2 and do collectors, the n1 riser
above the array             MCO, MC2, MGA (W 8 um, L 0.5 um) and MGB
top                         MP1 and MP2, two rows of eight 12.8 um fingers   common centroid, drains c1 dp dp c1 over
                                                                             dp c1 c1 dp
right                       start-up, power-down and feed devices, MPB
==========================  ===============================================  ============================================

The cell is 60.9 um by 85.0 um, and signoff reports gersa_bias.area_um2 =
5177.7 against 20070 for the single-row layout that it replaces.

Core array
----------

The finger counts are the variables kx, copy and ones at the top of the
script; the rows are generated from them, so that you resize the core by
changing one number. Groups of four fingers alternate between the Kx device
(K) and the output copy (O) through rows 1, 2 and the left half of row 3,
rows 4 and 5 are the point images of rows 2 and 1, and row 3 is mirrored
about the two 1x fingers (A) in its middle. Every row is one generated
nfet_01v8 of 40 fingers, so that each core finger lies inside a 19.3 um
strip of diffusion, as the RF fingers do in their strips of 40 and 120.
For today's counts the rows read, with D a dummy::

    row 5  DDDOOOODKKKKDOOOODKKKKDOOOODKKKKDOOOODDD
    row 4  DDDKKKKDOOOODKKKKDOOOODKKKKDOOOODKKKKDDD
    row 3  DDOOOODKKKKDOOOOOODAADOOOOOODKKKKDOOOODD
    row 2  DDDKKKKDOOOODKKKKDOOOODKKKKDOOOODKKKKDDD
    row 1  DDDOOOODKKKKDOOOODKKKKDOOOODKKKKDOOOODDD

Each group starts and ends on a source strip. A dummy gate separates
neighbouring groups, and two or three dummies close each row. Every dummy's
gate is tied to a neighbouring strip, vss where there is one and nr
otherwise, so it is off. The dummies are in the schematic as four instance
arrays:

==========  =====  =====  ======  ======  ===================================================
Instance    Count  Drain  Gate    Source  Where
==========  =====  =====  ======  ======  ===================================================
MDV[17:0]   18     vss    vss     vss     row ends
MDO[7:0]    8      no     vss     vss     next to an output-copy group at a row end or the 1x pair
MDR[3:0]    4      nr     vss     vss     next to a Kx group at a row end
MDI[27:0]   28     no     nr      nr      between a Kx and an output-copy group
==========  =====  =====  ======  ======  ===================================================

An MDI dummy sees no drain-source voltage, because nr and no sit at one
potential by design (RO is 64/76 of R1 and carries 76/64 of the Kx current).
No working device changed size or net, and the netlist's core rows read
back as M1[1:0], M2[63:0] and MO[75:0] of W 4 um, L 0.15 um, nf 1.

Wiring
------

Each core row carries four metal3 buses over its diffusion. Sources land on
the outer slots (nr below the centre line, no above it) and drains on the
inner slots (do below, d2 above). Every strip takes a column of four via1
cuts on the half under its bus and one via2 cut on the bus. Gate pads of
each group are joined by metal1 bars on both sides and taken up to metal2
n1 bands over the shared ring edges. Three 1.2 um metal4 nr straps and
three no straps cross the five rows with four via3 cuts on each row's bus;
the nr strap at x = -2.1 um continues down to R1A's head, the no strap at
-6.3 um to ROA's.

The 1x sources have their own metal3 island in row 3 and a 3 um metal4 vss
strap down to a 1.8 um bar that meets the heads of R1B and ROB. That bar
joins the vss spine and port to the right of R1B, and the array's guard
rings join it there too, so no other current runs in the strap between
the 1x sources and the resistors. R1A and R1B are joined at their bottom
heads by metal1 (r1m), ROA and ROB by a 2 um metal3 strap below them (rom).
Every resistor head takes a via stack with 2.4 um by 1.6 um of cuts.

The start-up, power-down and feed devices stand on a vss rail and on the
mirror's vdd rail. Their terminals drop to 0.5 um metal3 lines whose
heights are set in one table of the script, and a metal4 jumper right of
the rows joins the lines of each net.

Series resistance of R1 and RO
------------------------------

This is a hand calculation. It takes the sheet and via resistances of the
kit's Magic extraction rules ($PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech,
section extract: metal1 and metal2 0.125 ohm/sq, metal3 and metal4
0.047 ohm/sq, via1 4.5 ohm, via2 and via3 3.41 ohm a cut; the
sky130_fd_sc_hd tech LEF gives the same values) and the resistor model
($PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_high_po.model.spice:
body 317.39 ohm/sq over L + 0.247 um, one head 345.83 ohm/sq over
W + 0.156 um). R1 is then 1762 ohm and RO 1484 ohm, so the limit of 0.5 %
is 8.81 ohm and 7.42 ohm. Cut counts are read from the drawn GDS. A
parallel path counts with its share of the current.

=============================================================  =========  =========
Segment                                                        R1 (ohm)   RO (ohm)
=============================================================  =========  =========
source strips: 4 via1 and 1 via2 cuts, 1.5 fingers a strip     0.11       0.09
row bus, 1.45 um metal3, 3.9 um at worst to a strap            0.03       0.03
via3 bus to strap, 4 cuts, a row's current through one         0.17       0.17
strap, 1.2 um metal4, rows to the head                         0.46       0.49
head stack (35 via1, 24 via2, 24 via3 cuts)                    0.41       0.41
r1m (1.2 um metal1, both heads' metal1) or rom (two stacks     0.40       0.93
to metal3, 2 um metal3 over 12.6 um)
far head stack and drop to the vss bar                         0.47       0.50
vss bar from R1B's to ROB's drop (1x and Kx current)                      0.19
1x side: strip vias (4 via1, 2 via2 cuts), 6 via3 cuts, vss    2.23       1.88
strap and bar (16/19 of it for RO)
total                                                          4.27       4.67
share of the resistor                                          0.24 %     0.32 %
=============================================================  =========  =========

The total adds every segment's magnitude. The 1x side in fact subtracts,
because it raises the 1x source as the rest raises the Kx or copy source,
so the net error is smaller still. The single-row layout had about 110 ohm
(7 % of R1) in the same place, by the estimate of the GERSA plan review,
section Review of the drawn core, case L3.

Current density
---------------

This is a hand calculation at ff_hot (85 C), with the currents scaled from
the extracted startup run at ff_hot below (iref 92.3 uA, the Kx and 1x
branches 16/19 of it, 77.8 uA each). Limits are the kit's average-current
limits at Tj = 90 C from
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
(metal1 and metal2 2.8 mA/um, metal3 and metal4 6.8 mA/um, via1 0.29 mA,
via2 and via3 0.48 mA a cut).

==================  =========  ========================================  =========  =======
Path                Current    Narrowest strap or fewest cuts            Limit      Share
==================  =========  ========================================  =========  =======
vss, whole block    250 uA     spine and port, 1.2 um metal4             8.2 mA     3 %
vdd, whole block    160 uA     rail and port, 0.7 um metal1              2.0 mA     8 %
iref                92 uA      2 via1 cuts on each of two MCO drains     1.2 mA     8 %
do                  92 uA      1 via2 and 1 via3 cut at its collector    0.48 mA    19 %
dp (MC2 drain)      78 uA      1 via1 cut                                0.29 mA    27 %
d2, c1, nr, no      78 uA      0.7 um metal2 or wider, 1 via2 cut        0.48 mA    16 %
1x sources          78 uA      2 strips of 4 via1 and 2 via2 cuts        1.9 mA     4 %
==================  =========  ========================================  =========  =======

Every other net carries a few microamperes at most.

Stress
------

The sky130 nfet_01v8 model applies the BSIM4 stress (LOD) terms only when a
device gives sa and sb; with sa = sb = 0, as every netlist here gives, it
simulates the reference distance. For W 4 um, L 0.15 um the model
(bin sky130_fd_pr__nfet_01v8__model.26 of
$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__tt.pm3.spice)
uses saref = sbref = 1.04 um, kvth0 = 9.8e-9, wkvth0 = 2e-7 (wlodvth 1),
ku0 = -2.7e-8 and kvsat = 0.2; lkvth0, lku0, wku0, pku0, tku0, stk2 and
steta0 are 0, so k2, eta0 and the temperature do not enter. The shifts
follow from 1/(sa + L/2) + 1/(sb + L/2) against its value at the
reference, averaged over the fingers of a strip as BSIM4 does for nf > 1.
The generator leaves 0.31 um of diffusion beyond a strip's outer gate,
so finger j of a 40-finger row has sa = 0.31 + 0.48 j um. These are hand
calculations:

=================================================  ================  ==============
Finger                                             Vth0 shift (mV)   u0 shift
=================================================  ================  ==============
isolated, 0.29 um each side (single-row layout)    +34.4             -10.5 %
input stage, mean over its 40-finger strip         -12.2             +3.7 %
driver, mean over its 120-finger strip             -14.9             +4.5 %
core 1x (both fingers)                             -14.8             +4.5 %
core Kx, mean (range) of 64 fingers                -13.9 (-14.8 to   +4.2 % (+3.4 to
                                                   -11.1)            +4.5 %)
output copy, mean (range) of 76 fingers            -13.8 (-14.8 to   +4.2 % (+2.8 to
                                                   -9.3)             +4.5 %)
=================================================  ================  ==============

The mean shift of each core device lies between those of the two RF
arrays, within 2.6 mV and 0.8 % of either, where the single-row layout's
islands were 47 to 49 mV and 14 to 15 % away.

A one-transistor ngspice deck (W 4 um, L 0.15 um, Vgs 0.8 V, Vds 1 V, tt)
confirmed that the model takes sa and sb in um: sa = sb = 1.04 and sa = sb =
0 give the same drain current, and sa = sb = 0.31 gives 33 % less. Then the
startup bench was run twice at tt on the schematic, in a copy of the tree
at commit e406d77 (whose netlist is the one committed now), with
``signoff sim -j 1 signoff/gersa_bias.toml startup --corner tt --schematic``:
once on the netlist as built and once on a copy of build/xschem/gersa_bias.spice
in which every M1, M2 and MO finger had sa and sb set to its drawn
distances. The product's netlist was not changed.

==========================================  ===========
Schematic run at tt                         iref (uA)
==========================================  ===========
sa = sb = 0 (as built)                      82.00
core fingers at their drawn sa and sb       80.94
==========================================  ===========

Stress as drawn moves iref by -1.3 %.

Results
-------

``signoff run -j 1 signoff/gersa_bias.toml`` was run in full at commit
818fdd8 and gave SIGNOFF PASS in 95 s. DRC (KLayout and Magic) has no
errors and LVS matches. The startup row on the extracted bias, with the
mirror as schematic, reads:

========  ==========
Corner    iref (uA)
========  ==========
tt        81.47
ss_hot    84.00
ss_cold   62.12
ff_hot    92.34
ff_cold   68.12
========  ==========

The planted fault, MSK's gate moved from x to n1 in the schematic and the
script alike, keeps DRC clean and LVS matched, and the same run shows the
startup row catching it at every corner (iref below 0.001 uA).

.. figure:: ../plots/gersa_bias_layout.png

   Drawn layout, from ``$PYTHON_EXE scripts/layout_png.py
   build/layout/gersa_bias.gds doc/plots/gersa_bias_layout.png --width 600``.

Failures met
------------

- The pg line between the small rows started at the dp riser's edge and
  shorted dp to pg, which LVS showed as MF with all three pins on one net.
  The line now starts 0.3 um clear of the riser.
- Where a dummy's gate pad joined two vss strips above the guard ring's
  metal1, KLayout found metal1 holes of 0.07 um2 (m1.7). A metal1 block
  now fills the row ends under the pads.
- Single via2 and via3 cuts at the collectors and the vdd jumper left metal3
  pads under the kit's least area (met3.6). Those stacks use 0.4 um cuts.
- MGB's side gate strap stood 0.14 um from the last strip's via pad, under
  Magic's spacing rule, and PMOS rings 0.6 um apart left their n-wells
  closer than allowed. The strap moved out by 0.06 um and the PMOS rings
  are 0.3 um apart, so their wells merge.
