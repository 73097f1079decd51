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
