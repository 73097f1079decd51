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
     - chain (wake) at every corner, and seq_bench (sequencer_bench),
       whose d_cosim run releases power_down at both clock levels, 1 ns
       after and 2 ns before rising edges, and pulses it in every state.
   * - R6
     - The settled envelope was taken from the end of the same run, only
       581 ns after the filter was released.
     - medium
     - A second gersa_rf, held enabled, was the reference. Since case F4
       the settled gain is the woken macro's own tail after a re-wake,
       which must stay within 0.05 dB over 100 ns, and it is held within
       1 dB of S21 on the same leads.
     - chain and chain_before (wake, wake_before, chain_settled,
       chain_before_settled) at every corner.
   * - R7
     - The gain budget left out the temperature coefficient of
       res_high_po and the model bins of a small core device.
     - medium
     - The design aims at 16 dB typical. Both stages load their drains
       with a res_high_po shunt, so each gain is a resistor ratio, and the
       core uses the RF finger.
     - tempco (gain_drift) at typical and s21 at ss_hot. The crossings
       and the tempco runs at ss_cold and ff_hot outside CI, in the
       document "Crossings and mismatch".
   * - R8
     - A synthesised clock gate or a flow buffer on the ungated clock
       could draw clock current in power-down.
     - medium
     - The or2_1 gate is placed by hand. The supply bench runs the
       synthesised netlist with the clock running.
     - supply (pd_current) at ff_hot on the routed netlist of the kit's
       OpenROAD flow, whose clock_gate keeps its A pin as the only load of
       clk (checked by flow/timing.tcl in seq_flow).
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
     - gersa_bias, gersa_mirror, gersa_lna and gersa_drv are drawn, and
       signoff/gersa.toml gives each its layout, so every row simulates
       the four extractions together. Each block also has its own
       configuration with DRC, LVS and one row.
     - Every row of signoff/gersa.toml on the extracted netlists in CI,
       and the four block configurations.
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

Review of the first circuit
---------------------------

The landed first circuit was read as netlists and waveforms, and run at
phases, corners and mismatch draws that the project's own benches did not
reach. The table keeps each case with the run or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Instances of gersa_bias named with braces and other symbols past z
       broke xschem's property block, so two unit fingers netlisted at
       W = 1 um.
     - high
     - Each row of unit devices is one xschem instance array, and names
       hold letters, digits and underscores only.
     - tests/test_bias_netlist.py reads build/xschem/gersa_bias.spice and
       checks every unit finger's W, L and nf and each row's count. LVS
       of gersa_bias.
   * - C2
     - The chain bench's two copies shared their supply and ground leads,
       so the reference's gain rose 0.9 dB when the woken copy turned on,
       and a free time step added 0.27 dB.
     - high
     - The reference copy had its own leads, and the chain transient
       stepped at 20 ps throughout. Since case F4 the chain benches hold
       one copy of the macro and no reference copy, and step at 20 ps
       while the carrier runs.
     - chain and chain_before at every corner.
   * - C3
     - A release just before a rising clock edge leaves the least settling
       time before ready, and gave 0.94 dB of gain error at ss_cold.
     - high
     - The bias path settles faster (design note "Bias settling after
       stage_enable"). A release 1 ns after a rising edge is measured by
       chain and one 2 ns before by chain_before (case G1).
     - chain (ready_error, ready_time, wake) and chain_before
       (ready_error_before, ready_time_before, wake_before) at every
       corner.
   * - C4
     - At ff, 1.98 V, 85 C with high passives the supply bench never woke
       under its 1 ns step ceiling.
     - medium
     - Every transient that simulates the sequencer's cells steps at
       50 ps or less while the clock runs. The supply bench prints
       ready_ns, so a sequence that does not finish voids the run.
     - supply and chain at every corner. The supply bench at that
       crossing with a 25 ps ceiling gave the same figures (design note
       "Sequencer time step").
   * - C5
     - The compression bench ramped 40 dB in 100 ns and read the gain
       while the driver's bias still followed the carrier.
     - medium
     - The envelope rises fast to about 10 dB below the target and then
       at 0.0052 dB/ns through every corner's target (design note
       "Compression ramp rate").
     - compression at every corner.
   * - C6
     - iref followed the supply, because the Kx device's drain sat one
       PMOS diode below vdd.
     - medium
     - See the design note "Bias core supply rejection".
     - startup and sparams swept over the supply at tt, ss_cold and
       ff_hot, recorded in that note.
   * - C7
     - The stages drew 8.71 mA at tt against the 8.0 mA of the block
       budgets.
     - low
     - The supply bench prints stage1_ma, stage2_ma and bias_ma, and
       three rows hold them to 2.0, 5.5 and 0.5 mA at tt. The replica
       ratios were set to meet them (design note "Stage currents and the replica ratio").
     - supply at tt (stage1_current, stage2_current, bias_current).

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The finer steps made chain and supply too long to run.
     - high
     - chain starts 64 ns before its first release and measures both
       release phases in one transient of 1.73 us. supply keeps about
       1 us of each state. compression ramps fast to about 10 dB below
       the target. Each bench's `minutes` is set from its run time at
       ss_cold (design note "Bench run times").
     - CI's printed time.
   * - D2
     - The mirror's own configuration could not build the supply deck,
       because gersa_seq was undefined.
     - medium
     - benches/blocks.inc includes the sequencer's netlist with the leaf
       netlists and the two SPICE levels, and every deck includes it.
     - signoff/gersa_mirror.toml in CI. Each block configuration was also
       run on its schematic with `signoff sim ... --schematic`, after its
       layout had been drawn: gersa_mirror supply at ff_hot gave 0.135 uA,
       gersa_bias startup at ss_cold 62.5 uA, gersa_lna sparams at tt
       -21.0 dB of S11 and gersa_drv compression at ss_cold 0.07 dB.
   * - D3
     - A circuit fault in a drawn block's schematic never reaches its row,
       because the row simulates the extraction.
     - medium
     - The start-up fault patches the schematic and the layout script
       alike, and its build step remakes both.
     - The faults check of signoff/gersa_bias.toml.
   * - D4
     - The wake-up budget was mis-summed, and its extraction allowance let
       ready_error fail.
     - medium
     - The budget follows the sequencer's twelve edges, and the allowance
       is 0.5 dB of gain error at ready on the schematic at both release
       phases, 0.3 dB for extraction.
     - chain (ready_error at both phases) on the schematic before drawing
       and on the extraction.
   * - D5
     - The supply-sensitivity budgets contradicted each other.
     - low
     - iref within 1.5 % over the supply, and the rest of the 0.5 dB of
       S21 in the replicas' and stages' own supply rejection.
     - The supply sweep in the design note "Bias core supply rejection".

Review of the model and the sequencer's flow
--------------------------------------------

The model bench, the sequencer's own benches and its pass through the
OpenROAD flow were read as decks, scripts and netlists. Cases E1 to E5 were
met in runs, and E6 was worked through from the RTL and the SDC.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The model's gain, a cascade of the two stages' two-port
       S-parameters each on its own leads, read 0.91 dB below gersa_rf at
       tt and 1.13 dB at ss_cold, because the driver's output current
       returns through the shared ground lead into the input stage.
     - high
     - Each half is simulated as a four-port with its chip ground and
       supply as ports, and the halves are joined at the driver gate and
       to one ground lead and one supply lead (design note "Model gain and
       the shared ground lead").
     - model (model_gain) at every corner, within 0.04 dB at tt, ss_cold
       and ff_hot in the first runs.
   * - E2
     - No row on the model could catch a slow bias: model_gain compares
       the model with transistors of the same netlist, so a slip moves
       both, and wake_energy is a stretch row.
     - medium
     - A project row, model_ready_error, holds the model's gain error at
       the ready edge of the nominal sequence within 1 dB at every corner.
     - The planted fault tests/faults/filter_cap.patch (ten times the
       driver's filter array, schematic and layout alike), which read
       1.64 dB at tt against 0.06 dB without it.
   * - E3
     - The flow's final netlist lists its ports by name, and the benches
       connect the sequencer by position, so power_down drove the
       fast_charge pin (9.4 uA in power-down at tt, ready after 31 ns).
     - high
     - scripts/verilog_to_spice.py writes the ports in the order that it
       is given and fails when the sets differ (design note "Routed
       sequencer port order").
     - supply (pd_current, ready_ns) and chain (ready_time) on the routed
       netlist, and the tests of scripts/verilog_to_spice.py.
   * - E4
     - A reset test that runs the clock before its power_down pulse
       passes an unreset sequencer, because Icarus walks the state from X
       to READY in 14 edges.
     - medium
     - The reset test checks that every register is X first and pulses
       power_down before the first rising edge (design note "Sequencer
       bench traps").
     - seq_bench (sequencer_reset).
   * - E5
     - A d_cosim bridge written from bit 0 upwards swaps clk and
       power_down, and the bench's own reference would then judge the
       wrong signals.
     - medium
     - The deck lists each vector top bit first (design note "Sequencer
       bench traps").
     - seq_bench (sequencer_bench), whose checks fail on a swapped list,
       and the planted fault tests/faults/ready_early.patch.
   * - E6
     - The power_down release is asynchronous to clk, and its reset
       removal at the state and output registers is timed only against
       the release that the SDC gives (1 ns after a rising edge).
     - low
     - A release never makes a rising edge of the gated clock, and the
       two-stage synchroniser holds every state and output register's D
       at its reset value until the second edge after the release, so a
       removal miss at the first edge cannot change an output.
     - seq_bench (releases at both clock levels and 2 ns before an edge)
       and seq_flow (slack at slow and fast).

Review of the drawn core
------------------------

The landed project was run from a clean clone and read as layout scripts,
netlists, waveforms and measurement scripts, with extra runs of sparams on
the extracted core over supply, temperature and mismatch. Cases F1 to F6,
H1 and the bench part of G1, G3 and G5 are mended in the benches and the
model. The layout cases L1 to L5 and H3 are mended in the layouts, and H2
stays open in signoff/pending with its budget and three attempts.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The model's gain check compared gersa_rf cut into two halves and
       rejoined with gersa_rf's own S21, at a settled bias of exactly 1,
       so a model with a wrong gain law would have passed.
     - high
     - The model bench simulates short transistor references of its own
       at each corner and judges the model on the runs that it was not
       fitted to. gain_error_db is the larger of the gaps to S21 and to
       the transistors' settled gain in the transient (design note
       "Model judged on the transistors").
     - model (model_gain, model_wake, model_ready_agreement,
       model_compression, model_ready_error) at every corner.
       At commit 2f26ab8 on the extracted core, gain_error_db is 0.047 to
       0.158 dB and model_ready_error at most 0.145 dB (design note
       "Model judged on the transistors").
   * - F2
     - The model's wake-up read 234 against 205 ns at tt, 322 against
       280 ns at ss_cold and 232 against 319 ns at ff_cold, and its
       compression at -3 dBm 0.006 against 0.166 dB at tt.
     - high
     - The settling constants and the step that the opening of
       fast_charge makes are fitted to the whole macro's wake-up with a
       release 1 ns after a rising edge, and the Rapp curve to the whole
       macro's amplitude steps. The model is judged on a release 2 ns
       before an edge and on compression at -3 dBm output.
     - model_wake (30 ns), model_ready_agreement (0.3 dB) and
       model_compression (0.2 dB) at every corner. At commit 2f26ab8 the
       model wakes in 174.7 against 174.8 ns at tt, 245.7 against
       248.2 ns at ss_cold and 173.0 against 173.0 ns at ff_cold, and
       compresses 0.057 against 0.111 dB at tt. The planted fault
       tests/faults/settling_polarity.patch, which reads fast_charge with
       the wrong polarity in the settling constant, fails model_wake
       (183.5 ns at tt). In CI it aims at sequencer_bench, which it also
       fails (5 of 927 checks) and which runs in seconds (design note
       "Model judged on the transistors").
   * - F3
     - Every RF bench used a ground lead of 0.1 nH, and a macro placed on
       more ground inductance had never been simulated.
     - medium
     - The ground inductance is the parameter ground_inductance of
       benches/leads.inc, 0.1 nH in every row. `make ground-sweep` runs
       sparams from 0 to 0.5 nH at every corner (design note "Ground lead
       inductance").
     - the table "Ground lead sweep", from make ground-sweep, and the
       datasheet's largest ground inductance, 0.2 nH (make ground-sweep
       at commit e2758d0, and 0.2 nH again at a225d47 after the redraw).
   * - F4
     - The chain bench spent 36 % of its run on a first wake that it
       never measured and carried a reference copy that moved by at most
       0.01 dB. A corner took about 38 minutes on the extracted core, and
       CI 65 to 77 minutes.
     - medium
     - chain and chain_before each simulate one macro that wakes, sleeps
       for about 100 ns and wakes again, and only the re-wake is
       measured. The settled reference is the macro's own tail, flat
       within 0.05 dB for 100 ns, checked against S21 on the same leads
       (design note "Chain bench and its settled reference"). The
       compression transient stops once the output passes its target.
     - chain and chain_before at every corner, with old and new figures
       side by side in the design note "Chain bench and its settled
       reference", and CI's printed time. At tt a chain run took
       11.2 min at commit e862270 against 34.2 min for the bench with
       the reference copy at 58aef8a, with the same ready time and the
       wake within 1 ns. The first wake now runs without the carrier at a
       50 ps step, which takes 21 % off each run and moves the wake by at
       most 0.41 ns and the ready error by at most 0.014 dB at tt and
       ss_cold (section Carrier only for the re-wake of that note).
   * - F5
     - measure/mirror.py kept the signed error of whichever stage was
       worse in each sample, so the table printed -9.8 % while the input
       stage ran +4.5 to +32.9 %.
     - medium
     - mirror prints error1_pct and error2_pct with a project row each,
       and error_pct is the input stage's error in every sample.
     - mirror and tests/test_mirror.py, with two stages erring in
       opposite directions. At tt the input stage errs by +14.2 % mean
       and 29.2 % 3 sigma and the driver by +6.0 % and 18.7 % (`signoff
       sim signoff/gersa.toml mirror --samples 10`, commit c87932e).
   * - F6
     - The block current rows had only a maximum, and nothing in supply
       checked that ready rose, so a macro that never woke passed them.
     - low
     - supply gives no figure when ready has not risen within 400 ns of
       the release.
     - supply and tests/test_supply.py. At tt the figures are those of
       the bench before the change (7.540 mA active, 0.0209 uA in
       power-down, commit c87932e).
   * - L1
     - Replica and core fingers are islands outside the RF fingers'
       diffusion strips, which a netlist with sa = sb = 0 never sees.
     - high
     - Each replica finger sits in the middle of a shared-diffusion strip
       at the RF pitch between tied-off dummies (8 a side for the input
       stage, 16 for the driver), and every core finger inside a
       40-finger row of the bias array.
     - Design notes "Bias mirror layout" (the mirror bench on the schematic
       with sa, sb and sd set as drawn: error1 -0.28 %, error2 +0.43 %
       against 2 %) and "Bias core layout" (startup with sa and sb set as
       drawn: iref -1.3 %).
   * - L2
     - Gate fingers are fed from one end, about 16 ohm for the input stage
       and 10 ohm for the driver by hand calculation.
     - medium
     - Every finger is contacted at both ends, and a gate bus at each end
       is fed from straps on both sides: 4.5 ohm for the input stage and
       2.4 ohm for the driver by hand calculation.
     - Design note "Layout of the two RF stages".
   * - L3
     - The bias block is about 65 % empty, and R1's nets put about 7 % of
       R1 in series metal by hand calculation.
     - high
     - A five-row common-centroid array of shared-diffusion strips beside
       the core resistors (B A A B), with metal and vias in series of
       0.24 % of R1 and 0.32 % of RO by hand calculation. The block is
       5178 um2 against 20070 um2.
     - Design note "Bias core layout", and the area row of the bias.
   * - L4
     - The driver's ground strap carries more than the kit's current
       density at ff 85 C by hand calculation.
     - medium
     - Ground rails of 4 um on metal1 and metal2, the input stage's drain
       current off the MIM links, and ports on the edges that face the
       next block. Every block's straps are within the kit's limits at
       ff 85 C.
     - The current-density tables of the design notes "Layout of the two
       RF stages", "Bias mirror layout" and "Bias core layout", and the
       supply bench at ff_hot (2.27 and 6.29 mA in the stages).
   * - L5
     - The bias and mirror scripts hold channel routers and repeated
       procedures.
     - medium
     - layout/draw.tcl holds the one via, device and terminal procedure
       that every script uses, with the start and the finish. No script
       holds a router, and every net is wired by its own straps.
     - The scripts; `duplicates` over layout/ finds the two stage scripts'
       device lists and two groups of bias devices of the same shape.
   * - H1
     - The open supply-sensitivity row gave figures of the schematic.
     - low
     - The row gives the extracted core's figures: 0.82 dB at tt, 0.90 dB
       at ss_cold and 1.07 dB at ff_hot from 1.62 to 1.98 V.
     - signoff/pending (supply_sensitivity), from `signoff sim
       signoff/gersa.toml sparams --samples 0 --at vdd=1.62,1.8,1.98` at
       commit c51fb7a.
   * - H2
     - S21 has one sigma of 0.90 dB at tt and 1.13 dB at ss_cold over ten
       mismatch samples.
     - medium
     - Not met. The spread is budgeted by its causes, the core's 1x pair
       and the two replicas, and three resizings on the schematic missed
       0.7 dB at ss_cold within the bias current.
     - Design note "S21 spread over mismatch", doc/crossings.rst and
       signoff/pending (mismatch_s21_sigma), from `signoff sim
       signoff/gersa.toml sparams` with ten samples at tt and ss_cold.
   * - H3
     - 20 of 26 rows are met only on the schematic, because gersa_decap
       and gersa_seq have no layout.
     - high
     - The sequencer's final GDS, read into Magic cells, is its layout in
       every row of the macro. gersa_decap is drawn with its own
       configuration.
     - Design note "Sequencer layout in the sign-off", signoff's table.

Review of the plan after the drawn core
---------------------------------------

The changed plan was worked through against the specification. No limit
changed. G1, G3 and G5 are met in the benches, and G2 and G4 belong to the
later layout and tuning work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A chain that starts its measured release from power-down drops the
       worst re-wake, with charge left on the DC blocks, bypasses and
       start-up node after a short sleep.
     - high
     - Both releases are re-wakes after a sleep of about 100 ns, 1 ns
       after a rising edge (chain) and 2 ns before one (chain_before),
       and the settled reference comes from the same run.
     - chain and chain_before (wake, wake_before, ready_error,
       ready_error_before, ready_time, ready_time_before, chain_settled,
       chain_before_settled) at every corner.
   * - G2
     - An S21 one sigma of 0.5 dB needs about 1.5 mA of bias and mirror.
     - medium
     - A budget of 0.7 dB one sigma within 0.5 mA, which three resizings
       missed.
     - Design note "S21 spread over mismatch" and signoff/pending
       (mismatch_s21_sigma).
   * - G3
     - A row at 0.5 nH of ground could not be met with one ground pin.
     - medium
     - The rows stay at 0.1 nH, and the sweep gives the largest ground
       inductance that keeps K above 1 and S21 within 1 dB of its 0.1 nH
       figure.
     - make ground-sweep (table "Ground lead sweep") and the datasheet.
   * - G4
     - The gain steps contradicted the specification, which has no trim
       and names a tuning bank on the output match as later work.
     - high
     - Open. The output tuning bank is the mode after every block is
       drawn.
     - signoff/pending (tuning_bank).
   * - G5
     - The run time was planned on a guess that the sequencer took about
       70 % of each chain time point.
     - medium
     - The split was measured first (design note "Cost of a chain time
       point"). chain's two phases run as two benches side by side, each
       with the carrier only for its re-wake, and the model is judged on
       short runs of its own. Only the filter capacitor fault reruns the
       model bench, and the model's own planted slip aims at the
       sequencer's bench.
     - Each bench's time at ss_cold in the README, and CI's printed time
       (README, section Results).

Review of the split chain and the judged model
----------------------------------------------

The split chain benches and the judged model were run from a clean clone
and read, with held-out transients of the enabled core and ground-lead
runs. Only B6 is settled here; the others are open, each with its row in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Gear's rule at 20 ps reads the chain's tone 0.5 dB below AC, so the
       1 dB settled check leaves a 0.8 dB slow mode unseen.
     - high
     - Open. The tone read within 0.1 dB of AC, settled_gap_db held to
       0.3 dB, and a slow-mode test.
     - signoff/pending (carrier_reading). settled_gap_db is 0.47 to
       0.89 dB in the `.ci/run` at 8ccdce2.
   * - B2
     - The model's held-out run is its fitted run moved by 28 ns.
     - high
     - Open. The model judged on a re-wake after a short power_down pulse
       and on a wake-up near -3 dBm output.
     - signoff/pending (model_rewake).
   * - B3
     - A swept ground inductance does not reach the chain and model decks.
     - medium
     - Open. The run's value wins in every deck, with a test.
     - signoff/pending (swept_ground_decks).
   * - B4
     - The model bench reads the transistors' gain at ready past its
       record.
     - medium
     - Open. The record follows the sequencer's events, and a ready edge
       past it gives no figure, with a test.
     - signoff/pending (ready_past_record).
   * - B5
     - The gain dips up to 1 dB when fast_charge opens.
     - high
     - Open. A bias step bench with a 1.1 mV row, the cause found in the
       mirror, and a trough row on the chain benches.
     - signoff/pending (bias_step).
   * - B6
     - One ground lead sets the stability margin, with K below 1 at
       0.3 nH.
     - medium, reported
     - None in this round. The largest ground lead is reported.
     - make ground-sweep (table "Ground lead sweep", 0.2 nH at a225d47)
       and the datasheet.

Review of the plan after the split chain
----------------------------------------

The changed plan was worked through with cases B1 to B6. No limit
changed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Moving the filter-capacitor fault would leave no circuit fault on
       the model.
     - high
     - The filter-capacitor fault stays on model_ready_error. The circuit
       fault in the switches comes with the bias step bench.
     - The planted faults of signoff/gersa.toml (filter_cap caught in the
       `.ci/run` at 8ccdce2); signoff/pending (bias_step) for the new one.
   * - P2
     - A 2 mV bias budget is not a 0.2 dB dip.
     - high
     - Open. One figure a vb_cs node held to 1.1 mV.
     - signoff/pending (bias_step).
   * - P3
     - At ss_cold the wake is set by the slow rise, not by the dip.
     - high
     - Open. The slow rise is its own item, and a 250 ns wake is a
       stretch row.
     - signoff/pending (bias_step); chain and chain_before print the wake
       (284.9 and 257.1 ns at ss_cold in the `.ci/run` at 8ccdce2).
   * - P4
     - The run-time budget did not add up.
     - high
     - The first wake runs without the carrier, and only the circuit fault
       on the model reruns the model bench.
     - CI's printed time (33.4 min at 6dc1886, 38.5 min at 8ccdce2) and
       the README's time table.
   * - P5
     - A re-wake after 100 ns of sleep cannot catch a wrong power-down
       constant.
     - medium
     - Open. A re-wake after a pulse of a few power-down constants.
     - signoff/pending (model_rewake).

Review of the output tuning bank plan
-------------------------------------

The tuning bank's section of the plan was worked through with a
switched-MIM branch. The bank is not built, so every case is open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The bank's own row and its planted fault could not fail.
     - high
     - Open. The row is the centre's shift between the lowest and highest
       codes, and the fault opens the largest branch.
     - signoff/pending (tuning_bank).
   * - T2
     - The switch limits were written for the wrong node and corner.
     - high
     - Open. Gate pairs see at most the supply, and the off switch's drain
       sits on a mid-rail tap.
     - signoff/pending (tuning_bank).
   * - T3
     - The nominal code was not today's design, and the centre was
       undefined.
     - high
     - Open. The centre is the S22 minimum, put at 2.44 GHz at tt by the
       nominal code.
     - signoff/pending (tuning_bank).
   * - T4
     - A 5 % range could not take up the corners.
     - medium
     - Open. Some code puts the centre within 2 % of 2.44 GHz at every
       corner.
     - signoff/pending (tuning_bank).
   * - T5
     - The bank's runs did not fit CI.
     - medium
     - Open. sparams at every code, compression at two codes at ff_cold
       only, the rest in a make target.
     - signoff/pending (tuning_bank).
