Bias mirror layout
==================

layout/gersa_mirror.tcl draws gersa_mirror from the PDK's device
generators. Run ``make build/layout/gersa_mirror.gds``. The script prints
its own Magic DRC count and writes build/layout/gersa_mirror.gds and .mag.

Floorplan
---------

The devices stand in four rows, with every gate vertical, and the six
filter MIM units fill a band between the two switch rows. From the bottom:

==========  ===============================================================
Row         Contents
==========  ===============================================================
a           replica fingers between dummies, cascode and boost diodes, the
            NMOS halves of the boost gates, and the ten boost and cascode
            resistors
b           for each stage, the NMOS halves of the fast-charge and enable
            gates, the filter resistor, the stage_enable pull-down and the
            power-down pull-downs, with the inverters between the stages
MIM band    two f1 units, then four f2 units
c           for each stage, the PMOS halves of the fast-charge, enable and
            boost gates, with MDU and the inverters between the stages, in
            one n-well
d           the 39 PMOS current sources, in one n-well
==========  ===============================================================

Each stage's devices in rows b and c start at the left edge of its own
MIM units. The NMOS half of each fast-charge gate and the filter resistor
beside it stand directly below the first unit of their filter, and the
PMOS half directly above it. Each device has its own guard ring. The MOS
rings connect to vss or vdd on metal, and the resistor rings reach vss
through the substrate.

Each terminal leaves its device on a metal2 stub, upwards for the even
diffusion strips and the gate, and downwards for the odd strips and the
guard ring. Every row has its own channel of metal3 tracks above and
below, one track for each net, so stubs from two rows never meet. Metal4
spines at the left edge join the tracks of each net, and the ports are
labelled on their spines at the top edge.

f1 and f2 have no spines. The switch nets are ordered so that every
filter terminal leaves towards the band (the even strips in row b and the
odd strips in row c), which gives each filter net one track above row b
and one below row c, both next to the band. Every MIM unit joins the two
tracks of its net through its top plate on metal4. The bottom plates
leave on the generator's metal4 edge strip, because metal3 would short
the tracks, and go down to the vss track beside the band.

Matching
--------

Each replica finger is a separate W 4 um, L 0.15 um device in the RF
finger's orientation, with a dummy on both sides. The input stage's
cascode and common-source fingers share the dummy between them, and the
driver's three fingers of each kind are flanked by dummies. A dummy has
its gate, source and drain on vss, so LVS drops it. The fingers do not
share diffusion with the dummies as the RF fingers do with their
neighbours, because a dummy on the replica's drain strip could not be
tied to vss.

The PMOS sources are placed common-centroid about the middle unit of the
driver replica, in the order F G F G F G F G D E A C B C A C B C C, then C,
then the same order mirrored. A is a reference diode, B and C the input
and driver replica sources, D and E the cascode-bias sources, and F and G
the boost sources. The four boost-diode resistors of each stage stand on
both sides of their nominal resistor.

Results
-------

========================  ============================================
Check                     Result
========================  ============================================
Magic DRC in the script   0 errors
DRC (signoff)             passed, KLayout deck and Magic full rules
LVS (signoff)             matched
Size                      181.3 um by 199.1 um (36,086 um2)
Wiring capacitance        2.20 pF, with 197 fF on f1 and 295 fF on f2
========================  ============================================

The whole configuration was run with
``signoff run signoff/gersa_mirror.toml -j 2`` and passed, with the supply
bench on the extracted mirror. Its row gave 0.144 uA of power-down current
at ff_hot, against 2 uA.

With the MIM units in a row below the devices the cell measured 183.7 um
by 218.0 um (40,050 um2), and f1 and f2 carried 280 fF and 381 fF of
wiring capacitance on their long metal4 routes.

Failures met
------------

- The first run gave 148 Magic DRC errors. The vias on the two diffusion
  strips of the 1 um devices sat side by side at the strip centre, 0.08 um
  apart on metal1 and metal2. On every strip shorter than 1 um the vias
  now move 0.5 um outward on metal1 tabs.
- The unused lower gate contacts of the single-finger 0.15 um devices
  were under the metal1 minimum area. Both gate contacts are now joined by
  bars, as on the multi-finger devices.
- The script sorted the diffusion contacts by height, so the single
  contact of a 0.42 um strip was taken for a gate contact and got no via.
  Contacts are now sorted by their distance from the device centre.
- The n-well painted under row c ran as far as row d, past its last tap
  (nwell.4). Each n-well now stops at its own row.
- The first whole run stopped in the supply bench on a too-small time
  step at a clock edge about 1 us into the transient, at ff_hot on the
  extraction. The same deck ran through with the schematic mirror, with
  the extracted devices alone, and with the extracted capacitors split in
  two sets, so no single element caused it. After the boost resistors
  became four narrow copies, the run went through.
