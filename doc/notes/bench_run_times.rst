Bench run times
===============

The first chain deck stepped at 10 ps for 1.49 us, with two copies of
gersa_rf and the sequencer as kit transistors, and did not finish within
the 20 minutes that the bench allowed. It was then cut to a free step under
a 1 ns ceiling, which took about 7 minutes at tt but read the gain about
0.27 dB high and let a count flop miss its edge (design note "Sequencer
time step").

The benches now hold the steps that their signals need, and are kept short
in simulated time instead:

- chain steps at 20 ps for 1.73 us. It starts 64 ns before the first
  release, wakes once to ready, sleeps, and then measures a release 1 ns
  after a rising clock edge and one 2 ns before a rising edge in the same
  transient, about 480 ns each.
- supply steps at 50 ps for 2.1 us, with about 1 us active and 1 us in
  power-down.
- compression steps at 10 ps for 2.16 us, fast up to about 10 dB below
  the target and slowly after (design note "Compression ramp rate").

The sequencer's cells take about 70 % of each chain time point. A 40 ns
probe of the chain deck on an idle machine cost about 7 ms a point with the
sequencer as transistors and about 2 ms with its outputs held static.

Each time below is one `signoff sim signoff/gersa.toml BENCH --corner C`
on the schematic netlists, on 21 and 22 December 2026, while six to eight
other ngspice runs shared the eight cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Time points
     - Run time
     - minutes
   * - chain
     - ss_cold
     - 87,202
     - 14.4 min
     - 90
   * - chain
     - tt
     - 87,212
     - 14.8 min
     - 90
   * - compression
     - ss_cold
     - 216,008
     - 6.2 min
     - 60
   * - supply
     - tt
     - 44,683
     - 3.3 min
     - 40
   * - supply
     - ff_hot
     - 44,834
     - 3.5 min
     - 40

Once the four blocks were drawn, every row simulates their extractions,
where the driver alone is 240 single-finger devices. In the `.ci/run` of
commit 8a0d67e on a clean clone, with all five corners side by side, each
chain run took 37 to 39 minutes and each compression run about 27 minutes,
close to the 40 minutes that both then allowed. The `minutes` column above
is set from those CI times, with room for a loaded machine. That whole CI
run took 63 minutes.

The chain bench has since become two benches, chain and chain_before,
each one macro that wakes, sleeps and re-wakes in 1.11 us, and the
compression transient now steps at 20 ps and stops at its target. On the
extracted core each chain run takes 11 to 14 minutes and each compression
run 4 to 7 minutes (design notes "Chain bench and its settled reference"
and "Compression ramp rate").

Extracted core at ss_cold
-------------------------

Each time below is one run of
`signoff sim signoff/gersa.toml BENCH --corner ss_cold -j 1` on the
extracted blocks, with gersa_decap, the routes and the routed sequencer as
schematic. The runs were made one after another on 22 December 2026 at
commit c87932e or a later commit that changed only the datasheet, while
five to seven other runs shared the eight cores. mirror drew the ten
mismatch samples of its rows (`--samples 10`), and sparams ran without the
samples of its mismatch rows (`--samples 0`). The compression row of
gersa_drv's own configuration was run the same way with
signoff/gersa_drv.toml, where only the driver is extracted. The chain,
chain_before and compression rows give both the benches as they are now
(runs with the benches of commit 0542807 for chain and chain_before,
on 23 December 2026 with seven other chain runs beside them, and at
215a182 for compression, design notes "Chain bench and its settled
reference" and "Compression ramp rate") and the benches before them
(chain and chain_before with the carrier throughout at commit e862270,
and the reference copy and compression at 10 ps in the same tree as the
other runs, commit c87932e).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time points
     - Run time
     - minutes
   * - sparams
     - 1
     -
     - 12 s
     - 30 (default)
   * - tempco
     - 1
     -
     - 12 s
     - 30 (default)
   * - startup
     - 1
     -
     - 14 s
     - 30 (default)
   * - mirror
     - 10 samples
     -
     - 3.0 min
     - 30 (default)
   * - supply
     - 1
     - 43,130
     - 7.1 min
     - 40
   * - model
     - 1
     - 55,050 in three transients
     - 4.9 min
     - 30
   * - chain, carrier only for the re-wake
     - 1
     - 41,919
     - 11.7 min
     - 30
   * - chain_before, carrier only for the re-wake
     - 1
     - 42,011
     - 11.9 min
     - 30
   * - chain, one copy that re-wakes, carrier throughout, before
     - 1
     - 55,900
     - 13.0 min
     - 30
   * - chain_before, carrier throughout, before
     - 1
     - 55,905
     - 12.8 min
     - 30
   * - chain with the reference copy, before
     - 1
     - 87,431
     - 35.2 min
     - 90
   * - compression, stopping at its target at 20 ps
     - 1
     - 57,967
     - 5.6 min
     - 20
   * - compression at 10 ps over the whole ramp, before
     - 1
     - 216,008
     - 16.4 min
     - 60
   * - compression, gersa_drv's configuration, before
     - 1
     - 216,008
     - 13.5 min
     - 60

The supply bench also took 7.7 min at tt, and 6.8 min at ff_hot in
gersa_mirror's configuration, where only the mirror is extracted.

The split of a chain time point between gersa_rf and the routed
sequencer is measured in the design note "Cost of a chain time point".

Runs beside each other
----------------------

`make signoff` ran the macro's configuration at `signoff run -j 12` and
the block configurations at `-j 2` beside it, fourteen ngspice runs on
the eight cores. `.ci/run` on a clean clone of ff62dcb, on a machine of
the same kind with eight cores, ended SIGNOFF FAIL on the macro: its
compression run at ff_cold had not finished after the bench's 20 minutes.
The same run alone (`signoff sim -j 1 signoff/gersa.toml compression
--corner ff_cold`, at ff62dcb on an idle machine) took 7.7 minutes and
gave the figure of the results table (make signoff at 8ccdce2),
0.1978 dB, so the deck did not hang. Beside the thirteen other runs, the four corners that finished took
12.9 to 19.6 minutes, and the chain runs 22 to 24 minutes of their 30. The
whole CI took 3051 s, 23 % more than the 2475 s at dec4699 with the same
benches.

The bench's `minutes` is its budget at ss_cold in the architecture, so it
stays. The macro now runs at `-j 8`, and with the blocks' two runs beside
it the cores carry at most ten runs. `.ci/run` on a clean clone of 0af7a76
on the same machine ended SIGNOFF PASS in every configuration. Compression
took 9.7 to 11.4 minutes at tt, ss_hot and ss_cold, which started first,
and 14.8 and 16.2 minutes at ff_hot and ff_cold, which ran beside the
chain_before runs: ff_cold kept 3.8 of its 20 minutes, twice its time
alone, so a slower machine would need less load still. The chain runs
took 16.6 to 17.9 minutes. The filter-capacitor fault now runs its model
corners two at a time, so the faults took 21.1 minutes against 11.5, the
macro's rows 42.7 minutes against 38.0, and the whole CI 3921 s (65.4
minutes).

