Stage currents and the replica ratio
====================================

Each stage is biased by a 1:40 replica of its cascode stack in
gersa_mirror, fed by PMOS sources that copy iref. The sources are units of
L = 0.5 um, mirrored from four 12.8 um diodes that carry iref. The input
stage's replica has 4 units and the driver's has 11, so the two ratios
stay 4 to 11 whatever the unit width is.

The replica does not sit at the stage's exact operating point. Its cascode
drain is one gate-source voltage above vss, while the RF cascode drain sits
near vdd, and its PMOS sources see a larger drain-source voltage than the
diodes that set iref. Both effects push more current into the stages than
the ratio says, by about 6 % at tt.

Budget
------

The block budgets of the architecture hold the stages and the bias at tt
as follows. The supply bench prints each figure, and project rows hold
them.

============================  ===========  ================
Quantity                      Budget (mA)  Figure
============================  ===========  ================
Input stage                   2.0          ``stage1_ma``
Driver                        5.5          ``stage2_ma``
Bias core and mirror          0.5          ``bias_ma``
Mirror alone, without iref    0.26         none
============================  ===========  ================

Setting the ratio
-----------------

The replica sources were 8 um wide, which is 12.5 uA each at 80 uA of
iref. The mirror bench was run at tt on the schematic
(``signoff sim signoff/gersa.toml mirror --corner tt --samples 0``), with
the bias core as it stood before its supply-rejection change (iref
83.0 uA):

==========================  ================  ===========  ===========
Replica source width        Stage error       Input (mA)   Driver (mA)
==========================  ================  ===========  ===========
8 um (first circuit)        +5.7 %, +6.0 %    2.19         6.05
7.1 um                      -5.1 %, -4.8 %    1.97         5.43
6.9 um (now)                -7.4 %, -7.1 %    1.92         5.30
==========================  ================  ===========  ===========

The error is taken against the designed ratios of 25 and 68.75 times
iref, so it now reads negative by the margin that was left. The width
moves the stage current by about 0.9 % for each 1 % of width, because the
replica's drain voltages move a little with its current.

6.9 um leaves about 4 % below each budget, which covers iref moving by
3 % when the bias core changes. The cascode bias branches and the boost
sources keep their 8 um units, so vb_cas1 and vb_cas2 do not move.

Results
-------

With the bias core's supply-rejection change in the tree, the supply
bench was run at tt on the schematic
(``signoff sim signoff/gersa.toml supply --corner tt --samples 0``):

===================  =========  ========
Figure               Value      Budget
===================  =========  ========
``stage1_ma``        1.896 mA   2.0 mA
``stage2_ma``        5.226 mA   5.5 mA
``bias_ma``          0.453 mA   0.5 mA
``active_ma``        7.58 mA    8.0 mA
===================  =========  ========

The mirror alone draws 0.22 mA besides the 82 uA of iref, from a
transient of gersa_bias, gersa_mirror and both stages on separate supply
meters at tt. iref moved by several percent while the bias core was being
changed, so you should read the margins again against the bias core that
lands.

The lower current costs gain. The sparams and compression benches were
run at every corner on the schematic, with the changes of the design note
"Bias settling after stage_enable" in place
(``signoff sim signoff/gersa.toml BENCH --corner CORNER --samples 0``).
The compression runs at tt, ss_hot and ss_cold came from an earlier
state of the bias core's change than the other runs.

=========  ===========  =================
Corner     S21 (dB)     Compression (dB)
=========  ===========  =================
tt         18.3         0.25
ss_hot     19.2         0.18
ss_cold    18.0         0.17
ff_hot     15.7         0.17
ff_cold    15.4         0.21
=========  ===========  =================

An earlier state of the bias core's change gave iref 61 uA at ff_cold
instead of 85 uA, and S21 13.0 dB there, with the mirror as it was
before these changes as well as with the new one. With that gain the
compression bench's ramp never reached -3 dBm output at ff_cold.
