Layout of the decoupling block
==============================

gersa_decap is drawn by one Magic script, layout/gersa_decap.tcl, which
places the PDK's MIM and res_high_po generators through the procedures of
layout/draw.tcl. You build it with ``make build/layout/gersa_decap.gds``.
The block holds the two supply branches (vdd to vdd_lna through Rlna1 to
Rlna10, vdd to vdd_drv through Rdrv1 to Rdrv28), their decoupling MIMs
(Clna1 to Clna10, Cdrv1 to Cdrv30), the decoupling of vdd itself (Cvdd1 to
Cvdd6) and the DC blocks Cin1, Cin2 (in_match to gate1) and Ccc1 to Ccc4
(drain1 to gate2).

Floorplan
---------

The block sits under the two stages, the input stage over its left part
and the driver over its right part, so that its top edge meets the stages'
bottom edges. From the top down it holds:

============================ ====================================================================
Row                          Contents
============================ ====================================================================
Ground rail                  4 um of metal1 and metal2 along the top edge, which meets the
                             stages' rails
Signal row                   Cin1, Cin2 at the left end, below the input stage's input, then
                             Ccc1 to Ccc4 between the input stage's drain and the driver's
                             gate; top plates joined by a metal4 bar above the row, bottom
                             plates by a metal3 bar below it
vss bus                      metal3, 3 um high, tied to the rail by metal3 straps beside each
                             group of the signal row and over the whole width right of Ccc4
Supply MIM columns           two columns of five (Clna) under the input stage, one of six
                             (Cvdd), five of six (Cdrv) under the driver; every bottom plate
                             reaches the vss bus over its full width
Branch buses                 vdd_lna under the Clna columns, vdd_drv under the Cdrv columns,
                             15.6 um of metal4 and 13.7 um of metal5 each
Resistor rows                Rlna (ten units) and Rdrv (28 units) as generator arrays, upper
                             heads on the branch buses, lower heads on the vdd bus
vdd bus                      5.9 um of metal4 and 4.0 um of metal5 along the bottom edge
============================ ====================================================================

Each MIM column takes its branch from a metal4 tab at the top-plate link
of its lowest unit, so the branch's direct current runs on the buses only
and never through the MIM links. Cvdd's tab runs on down to the vdd bus
between the two resistor rows.

=========== ====== ======= =========================================
Port        Edge   Metal   Position
=========== ====== ======= =========================================
in_match    top    metal4  from the Cin bar, at its left end
gate1       top    metal3  from Cin2's bottom plate
drain1      top    metal4  from the Ccc bar, at its left end
gate2       top    metal3  from Ccc4's bottom plate
vss         top    metal2  the whole ground rail
vdd         bottom metal5  the whole vdd bus
vdd_lna     left   metal5  the vdd_lna bus
vdd_drv     right  metal5  the vdd_drv bus
=========== ====== ======= =========================================

The off-core coils L1 and L2 join vdd_lna to drain1 and vdd_drv to drain2.
Their routes belong to the level above, which also brings drain1 and
drain2 to them.

Area
----

``signoff run signoff/gersa_decap.toml --only drc,lvs,pex -j 1`` at
a2ed8af gave a cell of 267.4 by 252.5 um (67516 um2) and 5130 fF of
extracted wiring capacitance. The 46 supply MIMs of 30 by 30 um take
41400 um2 of plate, 61 % of the cell.

S21 with the block extracted
----------------------------

``signoff run -j 1 signoff/gersa_decap.toml`` at 36e39f7 simulated the s21
row with gersa_decap extracted (capacitance only) and every other block
from its schematic. Every corner met the row; the run as a whole failed on
the DRC item below.

======== =========================
Corner   S21 at 2.44 GHz
======== =========================
tt       18.02 dB
ss_hot   19.55 dB
ss_cold  18.63 dB
ff_hot   15.04 dB
ff_cold  14.53 dB
limit    at least 9 dB
======== =========================

``signoff sim -j 1 signoff/gersa.toml sparams --corner tt --schematic
--samples 0`` at a2ed8af gave 18.07 dB with every block from its
schematic, so the extracted block costs 0.05 dB at tt.

Series resistance of the supply branches
----------------------------------------

Extraction is capacitance only, so the metal in series with each branch
resistor is held by this hand calculation (estimate). A unit of 5.73 um by
0.51 um is 100.7 ohm at tt by the kit's model in
$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_high_po.model.spice,
whose body is 317.39 ohm/sq over a length of l + 0.247 um (41.9 ohm) and
whose heads are 345.83 ohm/sq over a length of 1 um and a width of
w + 0.156 um (58.8 ohm). So Rlna is 10.1 ohm and Rdrv 3.60 ohm. The model's
head term stands for the heads and their poly contacts. Each head is taken up to metal4 by 96 mcon, 56 via1, 44 via2 and
33 via3 (counted in build/layout/gersa_decap.gds at a2ed8af), 0.36 ohm with
the contact resistances of sky130A.tech (mcon 9.3, via1 4.5, via2 and via3
3.41 ohm). The buses are metal4 (0.047 ohm/sq) and metal5 (0.0285 ohm/sq)
joined by via4 arrays, 0.00123 ohm a micron along a branch bus. A branch
bus collects the units' currents along its row, so it adds its resistance
from the port to the nearest unit plus a third of the row's length.

=================================== ============ ============
Item                                vdd_lna      vdd_drv
=================================== ============ ============
Branch resistor (tt)                10.1 ohm     3.60 ohm
Two head stacks a unit, in parallel 0.072 ohm    0.026 ohm
Branch bus to its port              0.029 ohm    0.081 ohm
Metal in series                     0.10 ohm     0.11 ohm
Share of the branch resistor        1.0 %        3.0 %
=================================== ============ ============

The vdd bus adds almost nothing while the level above meets the vdd port
along the bottom edge. Fed from one corner instead, it would add about
0.0038 ohm a micron of its length to the branch that lies farther away.

Branch resistors at L = 0.51 um
-------------------------------

The branch resistors were first drawn at L = 0.5 um, the generator's least
length, and Magic's DRC reported P+ poly.1a once for each of them. The
kit's generator draws a res_high_po body 0.16 um shorter than its l
(l_delta -0.08), so L = 0.5 um gives a body of 0.34 um, under the 0.35 um
that Magic's rule asks of xhrpoly in either direction. KLayout's deck
passed the same layout. A body drawn at 0.35 um under L = 0.5 um extracts
as L = 0.51 um, which LVS refuses against 0.5 um, so the schematic and the
script both take L = 0.51 um. By the model above that raises each unit
from 100.2 to 100.7 ohm (0.6 %, 0.06 ohm for Rlna and 0.02 ohm for Rdrv),
because only the body term grows. `signoff run -j 1
signoff/gersa_decap.toml --only drc,lvs,pex` then passed DRC, LVS and
extraction in the work tree of the commit that makes the change.

Failures met while drawing
--------------------------

The first build reported capm.11 at the left edge of every unit after the
first in the signal row. The units stood 1 um apart, and a unit's plate
lies only about 0.2 um inside the left edge of its bottom plate, so the
bottom plate of its left neighbour was within 1.34 um. The units now stand
1.5 um apart, and their bottom plates are joined by a bar below the row
instead of metal3 across the gaps.

Magic also reported met3.3c where the vss bus ran on 1 um past the ground
strap at the left edge. The bus now starts and ends with the straps.
