Layout of the two RF stages
===========================

Each stage is drawn by one Magic script (layout/gersa_lna.tcl and
layout/gersa_drv.tcl) that places the PDK's device generators and wires
them by hand. Both draw their cascode pair with the same procedure in
layout/stage.tcl, and take the small drawing procedures (device, place,
area, pin) from layout/draw.tcl, as the bias script does. You build both
with ``make layout``, which writes
build/layout/CELL.gds and prints the script's own Magic DRC count in
build/layout/CELL.log.

Cascode
-------

M1 and M2 are each one generator device of 4 um by 0.15 um fingers, 40 of
them in gersa_lna and 120 in gersa_drv, with shared diffusion. M2 sits
directly above M1, so that the upper edge of M1's substrate ring is also
the lower edge of M2's. The odd strips of both devices are the cascode node
(cas_src or mid) and are joined by one metal2 plate that spans the two
devices. The even strips carry vss in M1, on a metal2 plate tied to the
ring and the ground rail, and the drain in M2, on a metal2 bar that is
brought up to metal4 along its whole length. The drain then runs on
metal4 to its MIMs, so drain and source never share a metal level.

Below L = 0.26 um the generator contacts each finger at one end only,
alternating top and bottom, so a single finger cannot be fed from both of
its ends. Metal1 bars join the contacts along the top and the bottom of
each device, and straps on both sides join the two bars. The gate row is
therefore fed from both ends and from both sides, and each finger is fed
from one end.

Passives
--------

Each group of equal MIMs (C1 and C2, C4 to C6, Cbyp1 and Cbyp2, Cload1 to
Cload3) is one generator array stacked vertically, which joins the top
plates and the bottom plates itself. The 5.73 um resistors are placed in
pairs beside their MIMs, and the gate resistor stands next to the gate
straps of M1. The ground rail runs along the bottom edge on metal1 and
metal2.

Ports
-----

Every port is labelled on metal at the cell edge.

=========== ====== =======
gersa_lna   Edge   Metal
=========== ====== =======
in_match    left   metal1
gate1       left   metal2
vb_cs1      left   metal1
vb_cas1     left   metal4
drain1      top    metal4
vss         left   metal1
=========== ====== =======

=========== ====== =======
gersa_drv   Edge   Metal
=========== ====== =======
gate2       left   metal2
vb_cs2      left   metal1
vb_cas2     left   metal4
drain2      top    metal4
rf_out      top    metal4
vss         left   metal1
=========== ====== =======

Results
-------

The figures below come from ``signoff run signoff/gersa_lna.toml -j 2``
and ``signoff run signoff/gersa_drv.toml -j 2``, with the block extracted
(capacitance only) and every other block simulated from its schematic.
Both runs ended in SIGNOFF PASS, and the planted layout fault of gersa_drv
was caught by LVS.

=============================== ================ ================
Figure                          gersa_lna        gersa_drv
=============================== ================ ================
Area                            9927 um2         11002 um2
DRC (KLayout and Magic)         0 errors         0 errors
LVS                             match            match
Extracted wiring capacitance    571 fF           792 fF
Whole run, 2 jobs               about 10 s       25 min
=============================== ================ ================

======== ========================== ==================================
Corner   S11 (gersa_lna extracted)  Compression (gersa_drv extracted)
======== ========================== ==================================
tt       -16.0 dB                   0.21 dB
ss_hot   -11.0 dB                   0.19 dB
ss_cold  -11.8 dB                   0.45 dB
ff_hot   -21.7 dB                   0.16 dB
ff_cold  -25.4 dB                   0.23 dB
limit    at most -7 dB              at most 1 dB
======== ========================== ==================================

The S21 of each extraction was compared with the schematic by
``signoff sim CONFIG sparams --corner CORNER --samples 0`` on
signoff/gersa.toml (every block from its schematic), on
signoff/gersa_lna.toml, and on a copy of signoff/gersa_drv.toml with the
sparams bench added. The schematics of the two stages hold no estimated
wire loads in these runs. Every extraction stays within 0.6 dB of the
schematic, inside the 1 dB that the architecture allows.

======== =========== ==================== ====================
Corner   Schematic   gersa_lna extracted  gersa_drv extracted
======== =========== ==================== ====================
tt       19.83 dB    20.08 dB             20.10 dB
ss_hot   20.07 dB    19.94 dB             20.03 dB
ss_cold  18.30 dB    18.01 dB             18.10 dB
ff_hot   20.12 dB    20.66 dB             20.61 dB
ff_cold  18.77 dB    19.36 dB             19.32 dB
======== =========== ==================== ====================

Magic lists every finger as its own transistor, so the driver's
compression transient holds 240 devices where the schematic holds two,
and each corner took 8 to 9 min on a shared machine.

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
poly. Each script now writes its GDS before it runs DRC.
