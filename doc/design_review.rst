Design review
=============

The plan was reviewed before design work by readers who had only the
requirements and the plan. Each finding below gives the failing case they
worked through, its severity, the fix now in the design, and the bench or
run that covers it. The second table holds the cases of a later reading of
the plan. No limit of the specification was changed by either.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The cascode gates had no RF ground. About 3 kohm at each cascode
       gate costs about 5 dB a stage, and a bypass charged only after
       stage_enable could not settle in the wake-up budget.
     - high
     - Each stage cell holds a 2.5 pF MIM bypass on its cascode gate.
       vb_cas is live from the power_down release, and stage_enable
       switches only the common-source bias.
     - sparams (s21, s12) at every corner, chain (wake) at every corner.
   * - R2
     - A bias core of one small device gave about 22 % sigma of iref, and
       the worst of ten samples took S21 to about 8 dB.
     - high
     - The core is built from separate instances of the RF unit finger
       (W 4 um, L 0.15 um) at about 80 uA a branch. The replicas are 1:40.
     - s21_mismatch and mirror_error over ten seeded samples at typical.
   * - R3
     - A diode replica sees VDS = VGS while the RF device sits about
       0.25 V lower, so gm followed the replica's output conductance.
     - medium
     - Each replica is a 1:40 copy of the whole cascode stack on the same
       vb_cas, with its gate taken from the replica cascode's drain.
     - mirror (error_pct) in ten samples, compression at every corner.
   * - R4
     - ready rose before the amplifier had settled.
     - medium
     - A SETTLE state follows ENABLE. READY_CYCLES is 3, set from the
       settling measured at ss_cold, so ready rises 375 ns after the
       release. The chain bench prints the gain error at the ready edge,
       and the project holds it to 1 dB.
     - chain (ready_error and ready_time rows) at every corner.
   * - R5
     - An AND clock gate let a release while clk is high make a rising
       edge inside the flops' recovery time, moving wake_ns by a period.
     - medium
     - The gate is a sky130_fd_sc_hd__or2_1 placed by hand, held high in
       power-down. The chain bench releases 1 ns after a rising edge.
     - chain (wake) at every corner. The sequencer's own bench, with
       releases at both clock levels, is not built yet and is listed in
       signoff/pending.
   * - R6
     - The settled envelope was taken from the end of the same run, only
       581 ns after the filter was released.
     - medium
     - A second gersa_rf, held enabled, is the reference. The chain
       script gives no value when the two differ by more than 0.2 dB
       over the last 100 ns.
     - chain (wake) at every corner.
   * - R7
     - The gain budget left out the temperature coefficient of
       res_high_po and the model bins of a small core device.
     - medium
     - The design aims at 16 dB typical. Both stages load their drains
       with a res_high_po shunt, so each gain is a resistor ratio, and the
       core uses the RF finger.
     - tempco (gain_drift) at typical and s21 at ss_hot. The crossings
       outside CI have not been run yet.
   * - R8
     - A synthesised clock gate or a flow buffer on the ungated clock
       could draw clock current in power-down.
     - medium
     - The or2_1 gate is placed by hand. The supply bench runs the
       synthesised netlist with the clock running.
     - supply (pd_current) at ff_hot on the synthesised netlist. The
       routed netlist comes with the flow, which is not built yet.
   * - R9
     - A power-up with power_down low leaves the sequencer unreset.
     - low
     - power_down must be high while vdd ramps (datasheet). The startup
       bench ramps one copy with power_down low and one held in
       power-down and released after the ramp.
     - startup at every corner.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An ideal supply shorts the decoupling, so a supply lead resonance
       or driver current fed back through L1 is never seen.
     - high
     - Every gersa_rf and gersa bench feeds vdd through 1 nH and 0.5 ohm
       and vss through 0.1 nH and 0.05 ohm. gersa_decap feeds vdd_lna
       and vdd_drv from vdd through res_high_po branches (10.1 ohm and
       3.6 ohm) with 18 pF and 55 pF of MIM, and decouples vdd with 11 pF.
     - sparams (K, delta), compression and chain at every corner, with
       the leads.
   * - 2
     - The rows must hold after extraction, but the plan simulates each
       drawn block only in its own configuration.
     - high
     - Not built yet. The layouts come with the next stage of work, and
       gersa_rf must then be built from all four extracted netlists
       together.
     - Listed in signoff/pending.
   * - 3
     - No bench entered power-down after a burst, so a slowly re-armed
       start-up circuit or charge left on bias nodes went unseen.
     - medium
     - The chain bench wakes the macro once to ready, sleeps it for
       156 ns and measures the second release. The supply bench runs
       active first and takes pd_ua from the power-down that follows.
     - chain and supply at every corner they run.
   * - 4
     - Nothing held the ready flag to its meaning.
     - medium
     - The project's configuration adds two rows on the chain bench:
       the magnitude of the gain error at the ready edge at most 1 dB,
       and ready within 400 ns of the release.
     - chain (ready_error, ready_time) at every corner.
