Cost of a chain time point
==========================

The chain bench steps at 20 ps from start to end, so its run time is the
number of time points times the cost of one point. The cost of a point
splits between the woken macro's analog blocks (gersa_rf), the routed
sequencer's kit transistors (gersa_seq), and, in the bench as it stood at
commit c51fb7a, the enabled reference copy of gersa_rf.

Runs
----

Every run below is the chain deck of commit c51fb7a as written by
`signoff sim signoff/gersa.toml chain --corner tt`, with its transient cut
to 150 ns (7,575 time points at 20 ps), on the extracted core (the four
drawn blocks extracted, gersa_decap and gersa_seq schematic). Each was run
with `ngspice -b` while two other ngspice runs of the chain deck shared the
machine. In 150 ns the macro wakes once from power-down at 64 ns, and the
sequencer's outputs stay at their reset levels (fast_charge high,
stage_enable low).

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Newton iterations
     - Analysis time
     - Wall time
   * - full
     - the whole deck: gersa with its sequencer and the enabled reference
     - 22,476
     - 132.0 s
     - 200.1 s
   * - noref
     - gersa with its sequencer, no reference copy
     - 16,561
     - 57.3 s (58.0 s in a second run)
     - 84.2 s (90.6 s)
   * - refonly
     - the enabled reference copy of gersa_rf alone
     - 22,106
     - 30.4 s
     - 35.7 s
   * - rfonly
     - gersa_rf woken by power_down, with fast_charge and stage_enable held at
       the sequencer's reset levels behind 100 ohm, no sequencer
     - 17,082
     - 26.2 s
     - 36.6 s

The full, noref and refonly runs were made together. The rfonly run and
the second noref run were made later, each beside the two long chain runs
of commit c51fb7a at tt and ss_cold.

Split
-----

The load of the devices takes about 70 % of the analysis time in every
run, and it is repeated at each Newton iteration, so the cost is best
compared per iteration.

.. list-table::
   :header-rows: 1

   * - Part
     - Analysis time per iteration
   * - gersa with its sequencer (noref)
     - 3.46 ms
   * - gersa_rf woken, no sequencer (rfonly)
     - 1.53 ms
   * - gersa_rf enabled (refonly)
     - 1.37 ms
   * - gersa_seq (noref less rfonly)
     - 1.93 ms
   * - the full deck
     - 5.87 ms

The sequencer's transistors take 56 % of the cost of one macro, and
gersa_rf the other 44 %, so the sequencer is a little over half, and not
the 70 % that a 40 ns probe on the schematic suggested (design note "Bench
run times"). Its share of the full deck is 33 %.

The reference copy costs the full deck more than its own run would
suggest. The full deck needs the reference's larger number of iterations
(about three a point under the carrier), and each of them loads the whole
circuit, sequencer included. Its iterations also cost 5.87 ms against
4.83 ms for noref and refonly added, which these runs do not break down.
Without the reference copy, a point costs 0.43 of a full-deck point while
the macro sleeps (noref against full). Once the woken macro's stages carry
the carrier, it needs about three iterations a point as well.
