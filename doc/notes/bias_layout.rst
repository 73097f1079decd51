Bias core layout
================

gersa_bias is drawn by one Magic script that places the kit's device
generators in six rows and wires them by hand. ``make
build/layout/gersa_bias.gds`` runs it, and the script prints its own Magic
DRC count. Every gate contact is on top of its device, and every source and
drain strip runs down on metal1 to a metal2 track of its row. Each track
ends on a metal3 spine for its net at the left edge, and the ports vdd,
vss, power_down and iref are labelled on their spines at the bottom edge.

Floorplan
---------

=====  ======================================================  ===============================================
Row    Devices                                                 Matching
=====  ======================================================  ===============================================
A      M1, M2 and MO, 142 unit fingers and two dummies         one row at 1.2 um pitch, mirrored about its
                                                               centre, 1x fingers in the middle
B      MCO, MC2 and MGA (W 8 um L 0.5 um units), MGB           MC2 in the middle of the four MCO
       (W 8 um L 0.15 um units)
C      MP1, MP2 (four fingers of 6.4 um each) and MPB          common centroid, 1 2 2 1 1 2 2 1, one n-well
D      MF, MFS, start-up, g2 lift and power-down NMOS
E      start-up and power-down PMOS                            one n-well
F      R1A, ROA, ROB, R1B and RC                               the core resistors interleaved, R1A ROA ROB R1B
=====  ======================================================  ===============================================

The core row reads O (K O)x32 O O O O O A from its left end to its centre
and the mirror image after it, where A is the 1x device, K the Kx device
and O the output copy. The dummies at both ends have gate, source and drain
on vss, and LVS drops them. Each NMOS row has a substrate tap under its
lowest track, which carries vss, and each PMOS row has a well tap under its
vdd track.

The estimated wire load Cw_pg was removed from the schematic, because LVS
refuses ideal elements and the extraction now carries the capacitance of
pg.

Results
-------

``signoff run signoff/gersa_bias.toml -j 1`` was run in full, the planted
fault included, and gave SIGNOFF PASS in 79 s. DRC (KLayout and Magic) has
no errors, LVS matches, and the cell is 202 um by 99 um (20070 um2). The
startup row on the extracted bias, with the mirror as schematic, reads:

========  ==========
Corner    iref (uA)
========  ==========
tt        81.43
ss_hot    83.92
ss_cold   62.10
ff_hot    91.90
ff_cold   68.05
========  ==========

The planted fault, MSK's gate moved from x to n1 in the schematic and the
script alike, keeps DRC clean and LVS matched, and
``signoff run signoff/gersa_bias.toml --only faults -j 2`` shows the startup
row catching it at every corner (iref near zero).

.. figure:: ../plots/gersa_bias_layout.png

   Drawn layout, from ``$PYTHON_EXE scripts/layout_png.py
   build/layout/gersa_bias.gds doc/plots/gersa_bias_layout.png --width 1200``.

Failures met
------------

The first script run gave 30 Magic DRC errors of three kinds:

- Metal2 notches (met2.2) where a via pad stood 0.01 um proud of its
  0.3 um track. Tracks are now as tall as the pads (0.38 um).
- P-diffusion 15.2 um from the n-tap (LU.3), because the PMOS mirror was
  drawn as two fingers of 12.8 um with its tap below. It is now four
  fingers of 6.4 um, the same total width.
- Via1 spacing where extra vias on the tap strips fell next to the stub
  vias. The extra vias were removed, since the stubs that land on the lowest
  track join the tap.

The cell is sparse, because rows B to F are at most half as long as the
core row. Rows B to F can be moved beside each other above the core row if
area matters.
