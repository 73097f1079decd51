Sequencer bench traps
=====================

Two traps were met while building the sequencer's own benches, one in the
co-simulation and one in the reset test.

Bit order of d_cosim vectors
----------------------------

In a first trial deck, a wrapper with an input vector and an output vector
was bridged by lists of single nodes. The first node of each list drove or
read the top bit of its vector, not bit 0, so a list written from bit 0
upwards swaps clk and power_down and reverses the outputs.

Fix: the deck lists each vector top bit first, in the order of the
wrapper's concatenations ({power_down, clk} and {ready, stage_enable,
fast_charge}). The bench's own checks then see the sequence at the right
edges, and a swapped list fails them.

Icarus wakes an unreset sequencer
---------------------------------

With clk running and power_down never raised, Icarus takes the state
register from X to RESET through the default branch of the state case, and
the synchroniser shifts in ones. After 14 clk edges the outputs read READY
(fast_charge 0, stage_enable 1, ready 1), although no register was ever
reset. A reset test that runs the clock before its power_down pulse
therefore passes whether the reset works or not.

Fix: the reset test first checks that every register is still X, and
applies its power_down pulse before the first rising edge of clk. It is void
and fails if a register is known before the pulse.
