Ground lead inductance
======================

Every bench joins the macro's vss to ground through 0.1 nH and 0.05 ohm,
set by `.param ground_inductance` in benches/leads.inc. The driver's output
current returns through that lead, and the voltage across it appears
between the input stage's gate and source, so the lead closes a positive
feedback loop around both stages (design note "Model gain and the shared
ground lead"). Its inductance therefore sets part of the gain, S12 and
the stability margin.

To see how much ground inductance you can give the macro, run
`make ground-sweep`. It runs sparams on the extracted blocks at every
corner with the lead swept from 0 to 0.5 nH (`signoff sim ... --at
ground_inductance=...`, which overrides the parameter of leads.inc) and
writes doc/ground_lead_table.rst. At every corner, each 0.1 nH step adds
0.3 to 1.0 dB of S21 and lowers the least K sharply.

The K figures below are those of the sparams bench, whose control pins
are not driven by the sequencer (document "Ground lead sweep"), so they
are not the margin of the macro in use (datasheet, section "Operating
conditions").

.. list-table:: Ground lead sweep, extracted blocks, make ground-sweep at a225d47
   :header-rows: 1

   * - Ground lead
     - Least K (corner)
     - S21 change from 0.1 nH, largest (corner)
   * - 0 nH
     - 149 (ss_hot)
     - -0.97 dB (ss_hot)
   * - 0.1 nH
     - 2.32 (ss_hot)
     - 0 dB
   * - 0.2 nH
     - 1.32 (ss_hot)
     - 0.94 dB (ss_hot)
   * - 0.3 nH
     - 0.84 (ss_hot)
     - 1.85 dB (ss_hot)
   * - 0.4 nH
     - 0.46 (ss_hot)
     - 2.72 dB (ss_hot)
   * - 0.5 nH
     - 0.24 (ss_hot)
     - 3.57 dB (ss_hot)

The largest ground lead that keeps K above 1 and S21 within 1 dB of its
0.1 nH figure at every corner is 0.2 nH. At 0.2 nH the worst in-band S11
is -8.1 dB at ss_hot, inside the -7 dB limit, and S12 is -30.1 dB, just
under the -30 dB aim, so give the macro no more than 0.2 nH of ground and
keep it near 0.1 nH where you can. The specification's rows stay at
0.1 nH.

With no ground lead, S12 falls to about -68 dB and K rises above 100, which
shows that the lead is the macro's main reverse path.
