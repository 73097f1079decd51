Bias core supply rejection
==========================

The beta-multiplier keeps the drain-source voltages of its matched devices
apart from vdd, as GERSA architecture, section Bias and power-down, asks.
In the first circuit the Kx drain sat one PMOS diode below vdd and the 1x
side's PMOS drain followed vdd, so iref moved from 76.6 to 88.6 uA between
1.62 and 1.98 V at tt (GERSA plan review, section Review of the first
circuit, case C6).

Circuit
-------

The core is built as follows:

- The 1x device M1 is two RF unit fingers (W 4 um, L 0.15 um) as a diode,
  and the Kx device M2 is 64 unit fingers on R1, so K = 32.
- The cascode MC2 holds the Kx drain d2. Its gate g2 is the top of a stack
  of two diodes (MGA, MGB) fed by MPB, a 1/32 copy of the PMOS mirror, so
  d2 sits near the Vgs of MGB and does not see vdd.
- The PMOS mirror MP1, MP2 (W 25.6 um, L 2 um, four of each) has no diode
  of its own. MF, a diode-connected NMOS from dp to pg, closes the Kx side,
  so dp sits one NMOS Vgs above pg and MC2 keeps its headroom at 1.62 V.
  MFS pulls pg down with about 3.5 uA, which comes out of the Kx branch.
- RC lifts the 1x drain to c1 = n1 + I RC, which biases the output cascode
  MCO.
- The output copy MO is 76 unit fingers on RO, which is 64/76 of R1 with
  the resistor heads included. iref is therefore 19/16 of the Kx branch
  current, which keeps the block inside its 0.24 mA share.

Start-up and power-down work as before: MSU, MSX and MSK kick pg while n1
is low and stop once the core runs, and power_down turns off every branch
and the kick. MSG and MSH lift g2 while x is high, so MC2 conducts from the
kick on. Without them g2 charges from MPB alone and iref takes 330 ns at
ss_cold to come within 2 % of its final value.

Results
-------

Every figure below comes from the schematic unless it says extracted.
iref was read with
``signoff sim signoff/gersa.toml startup --corner C --at vdd=1.62,1.8,1.98``
and S21 with
``signoff sim signoff/gersa.toml sparams --corner C --at vdd=1.62,1.98 --samples 0``.

========  ========================  ===============  ==================
Corner    iref at 1.62/1.8/1.98 V   iref vs 1.8 V    S21 at 1.62/1.98 V
========  ========================  ===============  ==================
tt        81.54 / 82.00 / 82.36     -0.56 / +0.44 %  17.71 / 18.42 dB
ss_cold   62.51 / 62.85 / 63.11     -0.55 / +0.41 %  18.78 / 19.49 dB
ff_hot    91.47 / 92.30 / 92.99     -0.90 / +0.75 %  14.07 / 15.06 dB
========  ========================  ===============  ==================

The iref budget of 1.5 % is met at all three corners. The S21 budget of
0.5 dB is missed: S21 moves 0.71 dB at tt and ss_cold and 0.99 dB at
ff_hot. At 0.13 dB for each percent of stage current, the 1 % to 1.7 %
that iref still moves accounts for 0.13 to 0.22 dB, so the rest lies in
the replicas' and stages' own supply rejection.

The other figures of the block were read as follows:

=============================================  =================  ====================================================================
Figure                                         Value              Run
=============================================  =================  ====================================================================
gain change, -40 to 85 C, tt                   0.96 dB            ``signoff sim signoff/gersa.toml tempco --corner tt``
gain change, -40 to 85 C, ss_cold              0.87 dB            ``signoff sim signoff/gersa.toml tempco --corner ss_cold``
iref sigma over 10 samples, tt                 3.87 uA, 4.7 %     ``signoff sim signoff/gersa.toml mirror --corner tt --samples 10``
iref after start-up, ss_hot / ff_cold          84.4 / 68.7 uA     ``signoff sim signoff/gersa.toml startup --corner C``
iref after start-up, extracted, all corners    62.1 to 91.9 uA    ``signoff run signoff/gersa_bias.toml``
wake-up at ss_cold, wake / ready_error         277 ns / 0.15 dB   ``signoff sim signoff/gersa.toml chain --corner ss_cold``
=============================================  =================  ====================================================================

The figures below were read from a deck that is not part of the project:
the block alone, with the mirror as its load, in a transient.

=============================================  ======================  =================
Figure                                         This circuit            First circuit
=============================================  ======================  =================
block supply current at tt (own vdd and iref)  232 uA                  250 uA
supply current in power-down, ff_hot, 1.98 V   38 nA
iref within 2 % after power_down release       53 / 28 / 32 ns         23 / 16 / 10 ns
(ss_cold / tt / ff_hot)
=============================================  ======================  =================

Headroom
--------

At ss_cold and 1.62 V every current source of the core keeps more than
0.15 V over Vdsat (M2 0.25 V, MC2 0.65 V, MP1 0.43 V, MP2 0.30 V, MPB
0.16 V, MFS 0.16 V), except the output branch. The mirror's input diode
holds iref 1.2 V below vdd and RO takes 0.11 V, so MO and MCO share 0.31 V
and get 0.11 V and 0.08 V over Vdsat. Both stay in saturation (MO sits in
weak inversion), and iref still holds its supply budget there. Note that
at 85 C and 1.62 V the falling d2 leaves M2 about 0.1 V over Vdsat, which
is still four times kT/q.

Attempts
--------

Each attempt kept the start-up circuit and power-down switches.

=== ================================================= ================================================= ==============================================
No. Change                                            Supply figures                                    Other figures
=== ================================================= ================================================= ==============================================
1   NMOS cascodes MC2 and MCO with both gates on c1,  iref -0.76/+0.49 % (tt), -0.62/+0.42 % (ss_cold)  gain change 2.15 dB at tt, iref sigma 5.45 uA
    a source follower from dp to pg, PMOS L from      and -1.12/+0.67 % (ff_hot), S21 0.69, 0.70 and    (6.7 %), both worse than the first circuit
    0.5 to 2 um, 32 Kx and 34 output fingers          0.98 dB
2   As 1 with two 1x fingers, 64 Kx and 68 output     iref -0.56/+0.36 % (tt), S21 0.73, 0.76 and       iref sigma 3.86 uA (4.8 %), gain change
    fingers, R1 and RO in interleaved halves          0.98 dB                                           2.66 dB at tt
3   As 2 with MC2's gate on the g2 stack, 76 output   iref -0.47/+0.36 % (tt), -0.44/+0.33 % (ss_cold)  gain change 1.49 dB at tt, iref sigma 3.62 uA
    fingers                                           and -0.60/+0.48 % (ff_hot), S21 0.69, 0.69 and    (4.4 %)
                                                      0.92 dB
=== ================================================= ================================================= ==============================================

The S21 budget was missed in all three attempts, so the third was kept. It
then failed to wake in time: iref took 1 us at ss_cold to settle after a
power_down release, because the follower's 1 uA load could not pull the
large pg node down and g2 charged from MPB alone. The circuit above mends
that with MF as a diode from dp, a larger MFS, one MC2 unit instead of four
and the g2 lift, and changes none of the supply figures by more than
0.4 %.

Operating points of the block at -40 and 85 C (tt, 1.8 V, mirror as load)
explain the gain change. A cascode gate that rises with temperature, as c1
does, raised the hot-to-cold iref ratio from 1.41 in the first circuit to
1.48 and 1.54, because the Kx drain then climbs with temperature and its
drain-induced barrier lowering adds a PTAT term. The g2 stack falls with
temperature and brings the ratio to 1.35.

Output branch headroom
----------------------

The output copy MO and its cascode MCO sit between RO and iref, and the
mirror's reference diodes (four PMOS units in parallel) hold iref one PMOS
Vsg below vdd. At ss_cold and 1.62 V that Vsg is 1.21 V with a threshold
of 1.12 V, so iref sits at 0.41 V, RO takes 0.10 V, and MO and MCO keep
0.108 V and 0.084 V over Vdsat (MO in weak inversion), short of the 0.15 V
of GERSA architecture, section Budgets. MO's share is set by c1 inside the
bias block, so the mirror alone cannot mend it. Both margins together need
about 0.11 V more room at iref, which a wider reference diode cannot give
that close to its threshold.

Operating points were read from a 3 us transient of the bias, the mirror
and both stages on the schematics, with the corner headers and .spiceinit
of the mirror bench, in a scratch copy of the project. Start-up, wake-up,
power-down current, mismatch and the mirror bench's error were not run for
any attempt.

=== =============================================== =================== ==============================================
No. Change                                          MO / MCO over Vdsat Result
=== =============================================== =================== ==============================================
1   MCO 16 units instead of 4, RC at 29.7, 24       0.156 / 0.056,      the best even split is about 0.11 V each, and
    and 20 um                                       0.124 / 0.092,      iref moves 2.3 % with MO's drain voltage
                                                    0.101 / 0.117 V
2   RC 38 um; the mirror's PMOS gates on a new net  0.159 / 0.231 V     two stable states: everywhere except ss_cold
    pgate, 20 kohm from iref to pgate, and a sink                       at 1.62 V the circuit settles with pgate
    from pgate fed by a sixth reference unit                            pulled down, iref about 0.04 V below vdd and
    through an NMOS mirror                                              the stages at 28 to 123 mA
3   RC 38 um; pgate as in 2, 65 kohm from iref to   0.158 / 0.191 V     iref 84.5 uA at tt and within -0.86 / +0.72 %
    pgate, and a 160 kohm sink from pgate through                       over the supply at tt, ss_cold and ff_hot, but
    a switch opened in power-down                                       the stages carry the sink current as well:
                                                                        +10 % at tt, and stage 1 moves -4.3 / +4.2 %
                                                                        over the supply against -2.7 / +2.4 %
=== =============================================== =================== ==============================================

None of the attempts was kept. The level shift of attempts 2 and 3 gives
the room, but its current must follow iref and fall with pgate. A sink
that rises as pgate falls makes the second state of attempt 2, and a
resistor sink makes the stage currents follow vdd. A sink scaled from a
second output of gersa_bias would change both blocks and their ports, and
was not tried. Lengthening RC alone also raises iref by about 3 %, through
the drain-induced barrier lowering of the short MO fingers. In the design
as it is, both devices stay in saturation at ss_cold and 1.62 V.

