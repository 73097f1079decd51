Sequencer time step
===================

At ff, 1.98 V and 85 C with high passives, the supply bench never woke
under a 1 ns step ceiling. One count flop of the sequencer failed to clear
at the 438 ns clock edge, so ready stayed low and the active current was
taken from an amplifier that was never enabled. The same deck woke
normally with a 0.1 ns ceiling.

Cause: a 1 ns ceiling lets ngspice cross a 1 ns clock edge in one or two
steps, so the flop's internal nodes can resolve on the wrong side. That is
an error of the step and not of the circuit, because the finer step wakes
the same netlist.

Fix: every transient that simulates the sequencer's cells holds its step
to 50 ps while the clock runs. The supply bench steps at 50 ps throughout.
The chain benches step at 50 ps through their first wake, which runs
without the carrier, and at 20 ps from shortly before the tone, which
covers the clock too. The supply bench also prints ready_ns,
so a sequence that fails to finish now voids the run instead of giving a
low active current.

The supply bench was run at that crossing with the 50 ps ceiling and with
a copy at 25 ps (`signoff sim crossings/gersa_crossings.toml supply
--corner ff_hot_high_passives`, schematic netlists, 21 December 2026). The
figures agree to the printed digits:

.. list-table::
   :header-rows: 1

   * - Ceiling
     - ready_ns
     - active_ma
     - pd_ua
   * - 50 ps
     - 374.31
     - 8.529
     - 0.1468
   * - 25 ps
     - 374.31
     - 8.529
     - 0.1468
