Bias mirror layout
==================

layout/gersa_mirror.tcl draws gersa_mirror from the PDK's device generators
with the shared procedures of layout/draw.tcl. Run
``make build/layout/gersa_mirror.gds``. The script prints its own Magic DRC
count into build/layout/gersa_mirror.log and writes
build/layout/gersa_mirror.gds and .mag.

Floorplan
---------

Every gate is vertical, as in the RF stages. Each stage has its own column,
and the control inverters stand in a narrow column at the left edge. From the
bottom:

=================  ==========================================================
Row                Contents
=================  ==========================================================
NMOS row           for each stage, the bias fingers (MCd, MCtn and the four
                   MCe in one strip), the replica strip, the fast-charge switch
                   MFn, the filter resistor RF and the enable switch MEn, with
                   the vss rail below and the fast_charge and stage_enable
                   buses above
small row          the inverters and MDU in the control column, and each
                   stage's pull-downs and MEd, each above the lane of the net
                   that it pulls down, with the power_down and seb buses above
MIM band           for each stage, the five bias resistors over the bias
                   fingers, four straps, then the filter MIM array over the
                   replica and the switches
PMOS switch row    MCs and MCtp over the resistors, MFp and MEp over the MIMs,
                   in one n-well a stage, with the fcb and seb buses above
source row         the 39 PMOS current sources in one n-well, common-centroid
=================  ==========================================================

The filter MIMs of each stage sit directly between the NMOS and PMOS halves of
its own fast-charge and enable switches. The f net rises from MEn on metal4
to a bar under the array, which joins every column's top plate, and leaves the
top of the array on metal4 down into MFp and MEp.

Replica strips
--------------

The RF stages draw their fingers at w = 4 um and l = 0.15 um, 0.48 um apart,
in strips of 40 (gersa_lna) and 120 (gersa_drv). Each stage's replica is one
generator device of the same finger: dummy gates, the common-source fingers,
the cascode fingers sharing the middle strip with them, and dummy gates again.
The replica and dummy counts are the arrays ``replicas`` and ``dummies`` at the
top of the script. The strip, its wiring, the pull-downs and the next
column's place follow them, so you resize a replica by changing its count
there and its schematic arrays. The script was run with 2, 3 and 4 input-stage
replica fingers against 4, 6 and 9 for the driver and gave no Magic DRC error.
With an even count the dummy beside the last cascode strip sits on t1 or t2,
not on r1 or r2.

============  ==========  ==============  =======================
Stage         Replica     Dummies a side  Gates in the strip
============  ==========  ==============  =======================
input         1 + 1       8               18
driver        3 + 3       16              38
============  ==========  ==============  =======================

Every dummy gate, every dummy strip and the replica's source strip are tied to
the strip's own guard ring. The one dummy beside the cascode's last drain strip
has that strip (r1 or r2) as its drain. The schematic holds every dummy, as
MR1edge and MR1dummy[14:0] for the input stage and MR2edge and MR2dummy[30:0]
for the driver, with the RF finger's size.

Stress
------

The benches include the kit's combined model,
$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice, in which a
w = 4, l = 0.15 um nfet_01v8 falls in nshort_model.24 (l 0.15 to 0.18 um,
w 3 to 5 um). Its stress parameters are saref = sbref = 1.1 um,
kvth0 = 9.8e-9 V m, wkvth0 = 2e-7 m with wlodvth = 1, ku0 = -2.7e-8 m and
kvsat = 0.2, with lkvth0, pkvth0, lku0, wku0, pku0, tku0, stk2 and steta0 at
zero. The same bin of
$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__tt.pm3.spice
(bin 26) has the same coefficients with saref = sbref = 1.04 um, but the
benches do not read that file. The model has no well-proximity parameters.

BSIM4 takes the mean over a device's fingers of 1/(sa + l/2) + 1/(sb + l/2),
with each finger's sa and sb counted to the strip's ends through sd = 0.33 um
of diffusion between gates. The threshold moves by kvth0 / (1 + wkvth0 / w)
times that mean less its value at saref and sbref, and the mobility by the
ratio (1 + ku0 mean) / (1 + ku0 mean at reference). The generator's strip ends
are 0.31 um of diffusion from the outer gate of a multi-finger device and
0.29 um for a single finger. The figures below are a hand calculation from
these parameters.

=============================  ============  ===========  ==========
Finger                          Mean (1/um)   Threshold    Mobility
=============================  ============  ===========  ==========
gersa_lna array, 40 fingers     0.485         -11.4 mV     +3.44 %
gersa_drv array, 120 fingers    0.200         -14.0 mV     +4.25 %
input replica as drawn          0.449         -11.7 mV     +3.55 %
driver replica as drawn         0.218         -13.9 mV     +4.20 %
a single-finger island          5.479         +35.3 mV     -10.69 %
=============================  ============  ===========  ==========

A replica finger as drawn is within 0.3 mV and 0.11 % of its RF array's
finger, against 47 to 49 mV and 14 % for the islands of the earlier
layout.

The schematic netlists set sa = sb = sd = 0, which the model takes as no
stress offset, that is as saref and sbref. To see the drawn stress in a run,
the mirror bench was first run on the schematic with
``signoff sim -j 1 signoff/gersa.toml mirror --corner tt --schematic --samples 0``
at commit 56c10b1. Its deck (run.sp with its cells.spice) was then copied into
three more folders, and only the sa, sb and sd of chosen instances were changed
in the copies: the replica fingers of gersa_mirror (XMR1s, XMR1c, XMR2s[2:0],
XMR2c[2:0]) and the RF devices XM1 and XM2 of gersa_lna and gersa_drv. Each
copy was run with ``ngspice -b run.sp`` and measured with
``python3 measure/mirror.py currents.txt --ratio1 21.5625 --ratio2 59.297``.
ngspice applies the kit's scale option to sa, sb and sd as it does to w and l,
so they are written in um.

======================================================  ==========  ==========
Run (schematic, tt, nominal)                            error1_pct  error2_pct
======================================================  ==========  ==========
netlists as they are (signoff sim)                      7.393       7.720
replicas at sa = sb = 1.1 um, RF devices unchanged      7.393       7.720
replicas as drawn, RF devices at sa = sb = 0.31 um and  7.097       8.188
sd = 0.33 um
replicas as single-finger islands (sa = sb = 0.29 um),  84.15       93.85
RF devices as above
======================================================  ==========  ==========

The second run shows that the model takes sa = sb = saref as no offset. With
the drawn distances the replica-to-stage current ratio moves by -0.28 % for
the input stage and +0.43 % for the driver, within the 2 % of the GERSA
architecture, section Budgets. The replica sources were taken as drawn in the
replicas' strips (input stage gates 8 and 9 of 18, driver gates 16 to 21 of
38).

Wiring
------

Each net is wired by its own straps. Inside a device, the strips of one net
are joined by a metal2 lane across it. The lanes of the NMOS row and of the
PMOS switch row lie 0.7 um apart, and two nets share a height only where their
lanes do not overlap. Vertical
metal3 straps take the nets between the rows: vbb, vb_cas, r and vb_cs for
each stage between its resistors and its MIMs, bs from MCs, vss at each
stage's left edge, and fcb, seb, iref and vdd in the control column. Gates of
one net are joined by a metal1 frame along both contact rows and both sides,
and rise on metal1 to their metal2 bus. The source row's eight lanes (vdd,
iref and the six drains) are 0.8 um apart inside the strips of every unit,
and the units' gates share one metal1 bar, tied to the iref lane at the row's
right end.

Every MOS ring is tied to its rail, the NMOS rings to vss and the PMOS rings
to vdd. The resistors' rings reach vss through the substrate.
The generator joins a MIM array's rows but not its columns, so a metal3 bar
joins the bottom plates along the array's bottom edge and the f bar joins the
top plates' metal4 stubs.

Current density
---------------

The kit's limits are those of its technology LEF,
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
(average current at a junction temperature of 90 C): 2.8 mA/um on metal1 and
metal2, 6.8 mA/um on metal3 and metal4, 0.29 mA a via1 cut and 0.48 mA a via2
or via3 cut. The currents are a hand estimate: the schematic's design currents
at tt (iref 81 uA, the replica sources 43.1 and 118.6 uA, 25 uA for each
cascode-bias branch and 100 uA for each boost branch while fast_charge is
high) times 1.13 for ff_hot (GERSA architecture, section Bias and power-down).

===============================  ==========  ==========================  ==========
Path                             ff 85 C     Narrowest metal or via      Limit
===============================  ==========  ==========================  ==========
vdd strap onto the sources'      0.56 mA     two via2 cuts               0.96 mA
lane
sources' vdd lane                0.56 mA     metal2, 0.36 um             1.0 mA
vss rail                         0.47 mA     metal2, 0.8 um              2.2 mA
vss strap of a stage             0.14 mA     one via2 cut                0.48 mA
driver replica, r2 and its       0.14 mA     one via1 cut (ring tie)     0.29 mA
source
boost branch (bs, vbb, kb)       0.11 mA     one via1 cut a strip        0.29 mA
iref                             0.09 mA     metal2, 0.36 um             1.0 mA
replica finger's strip           0.05 mA     metal1, 0.23 um             0.64 mA
===============================  ==========  ==========================  ==========

Ports
-----

============================  ======  ======
Port                          Edge    Metal
============================  ======  ======
vss, power_down,              left    metal2
fast_charge, stage_enable
vdd, iref, vb_cs1, vb_cas1,   top     metal3
vb_cs2, vb_cas2
============================  ======  ======

Results
-------

========================  ==============================================
Check                     Result
========================  ==============================================
Magic DRC in the script   0 errors
DRC (signoff)             passed, KLayout deck and Magic full rules
LVS (signoff)             matched
Size                      142.6 um by 111.2 um (15,860 um2)
Wiring capacitance        1.36 pF, with 182 fF on f1 and 274 fF on f2
========================  ==============================================

These come from ``signoff run -j 1 signoff/gersa_mirror.toml`` at commit
e3f4ff5 and from its extraction (capacitance only). The same run passed its
row with the supply bench on the extracted mirror and every other block from
its schematic: 0.1434 uA of power-down current at ff_hot, against 2 uA. It
ended in SIGNOFF PASS. Later commits changed the script's text but not its
layout, which an XOR of the two GDS files showed. The earlier layout measured 181.3 um by 199.1 um with
2.20 pF of wiring capacitance and 0.144 uA of power-down current, as the
design note at commit 64a61e5 gives them.

Failures met
------------

- The first replica strips had solid metal1 over their dummies. Metal1 wider
  than 3 um needs 0.28 um to other metal1 (met1.3), which the working gates'
  vias 0.155 um away broke. Each dummy strip now runs down to the ring on its
  own, with bars along the contact rows.
- KLayout then found small holes (m1.7) between the lower bar, the strips and
  the ring's metal1. The lower bar now reaches down to the ring.
- The side bars of the gate frames sat 0.11 um from the outer strips' lane
  vias (met1.2). They now stand 0.55 um outside the outer strips.
- The driver's MIM array extracted as two capacitors on separate nets, because
  the generator joins the rows of an array but not its columns. The script now
  joins the columns' bottom plates and top plates itself.
- Each stage column first started past its MIMs and PMOS switches only, so
  that a trial with three input-stage replica fingers ran its NMOS row into the
  driver's column (psd.5 and diff/tap.3). Each column now starts past its
  widest row.
- A first stress run gave sa and sb in metres and errors of about 500 %,
  because ngspice scales sa, sb and sd by the kit's scale option. They are
  given in um.
