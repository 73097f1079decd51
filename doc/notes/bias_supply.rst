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
