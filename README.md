# GERSA

GERSA is a 2.44 GHz transmit driver amplifier, delivered as a hard macro for a
wireless microcontroller on SKY130. Two cascode stages take a 50 ohm signal to
the 50 ohm input of a power amplifier. A constant-gm beta-multiplier on
res_high_po sets every bias current, so the transconductance of both stages
follows that resistor rather than the mobility, and both stages load their
drains with res_high_po, so each stage's gain is a resistor ratio. Between
bursts the macro powers down, and a sequencer clocked at 32 MHz wakes it.

```
             vdd --[gersa_decap: 10 ohm + 18 pF to vdd_lna, 3.6 ohm + 55 pF to vdd_drv]
                                    vdd_lna                      vdd_drv
                                      L1 5.6 nH                    L2 4.5 nH
rf_in --Lin 5.8 nH--+--Cin--gate1[gersa_lna]drain1--Ccc--gate2[gersa_drv]drain2--Cout-- rf_out
                    |           ^        ^                  ^        ^
                 Csh, 243 ohm vb_cs1  vb_cas1            vb_cs2   vb_cas2
                    +-----------+--------+--[gersa_mirror]--+--------+ <- power_down, fast_charge, stage_enable
                                                 ^ iref
                                            [gersa_bias] <- power_down
clk, power_down --> [gersa_seq] --> fast_charge, stage_enable, ready
```

The coils Lin, L1 and L2 are placed outside the core, with a Q of 10.

## Blocks

| Cell | Contents | Source | Drawn |
|---|---|---|---|
| gersa_bias | cascoded beta-multiplier of unit RF fingers (W 4 um, L 0.15 um, two 1x fingers, K = 32), start-up, power-down | xschem/gersa_bias.sch | layout/gersa_bias.tcl |
| gersa_mirror | 1:40 cascode-stack replicas, cascode bias, RC filters with fast-charge gates, stage_enable switches, pull-downs | xschem/gersa_mirror.sch | layout/gersa_mirror.tcl |
| gersa_lna | 40-finger cascode, 243 ohm input termination, Csh, 124 ohm load shunt, gate resistor, cascode bypass | xschem/gersa_lna.sch | layout/gersa_lna.tcl |
| gersa_drv | 120-finger cascode, Cout, 138 ohm drain load, gate resistor, cascode bypass | xschem/gersa_drv.sch | layout/gersa_drv.tcl |
| gersa_decap | Cin, Ccc, supply branches for vdd_lna and vdd_drv, MIM decoupling | xschem/gersa_decap.sch | not yet |
| gersa_rf | the five analog blocks, the coils and the estimated loads of the routes between blocks | spice/gersa_rf.spice | |
| gersa_seq | wake-up sequencer, placed and routed on sky130_fd_sc_hd by the kit's OpenROAD flow | rtl/gersa_seq.sv | flow/config.mk |
| gersa | the macro: gersa_rf and gersa_seq | spice/gersa.spice | |

The macro's ports are rf_in, rf_out, vdd, vss, clk, power_down and ready.
power_down must be held high while vdd ramps, because the sequencer has no
power-on reset. Each wake-up takes twelve clock edges from the release of
power_down to ready (374 ns at 32 MHz, from a release 1 ns after a rising
edge): two for the reset synchroniser, one to leave reset, one with the
bias charging, six with the stages enabled and fast_charge still closed,
and two to settle.

Every bench feeds the macro through a supply lead of 1 nH and 0.5 ohm and a
ground lead of 0.1 nH and 0.05 ohm, which is the supply impedance the macro is
designed for.
The ground inductance is the parameter ground_inductance of
benches/leads.inc. `make ground-sweep` runs sparams with it from 0 to
0.5 nH at every corner and writes doc/ground_lead_table.rst (design note
"Ground lead inductance").

Each drawn block is a Magic script that places the kit's device generators
(`make layout` writes build/layout/CELL.gds). The block's own configuration,
signoff/CELL.toml, holds its DRC, its LVS and one row simulated with that
block extracted, and signoff/gersa.toml simulates every row with all five
blocks and the routed sequencer extracted together, so that signoff's
table marks every row "met" rather than "met on the schematic". The
sequencer's layout is the OpenROAD flow's final GDS, read into Magic cells
by `make sequencer` (design note "Sequencer layout in the sign-off").

| Block | Area | Picture |
|---|---|---|
| gersa_bias | 5178 um2 (60.9 x 85.0 um) | doc/plots/gersa_bias_layout.png |
| gersa_mirror | 15860 um2 (142.6 x 111.2 um) | doc/plots/gersa_mirror_layout.png |
| gersa_lna | 10872 um2 (107.2 x 101.4 um) | doc/plots/gersa_lna_layout.png |
| gersa_drv | 13149 um2 (129.7 x 101.4 um) | doc/plots/gersa_drv_layout.png |
| gersa_decap | 67516 um2 (267.4 x 252.5 um) | doc/plots/gersa_decap_layout.png |
| gersa_seq | 3600 um2 (60 x 60 um) | the OpenROAD flow's die |

## Envelope model

model/gersa_envelope.va is a Verilog-A model of the whole macro at the
envelope level, compiled by OpenVAF into build/model (`make model`). It
takes the input amplitude and the sequencer's fast_charge, stage_enable
and power_down, and gives the output amplitude and the supply current:

- the gain is the small-signal S21 of the two stages, scaled by the
  bias level;
- the output compresses on a Rapp curve with a saturated amplitude and a
  smoothness;
- the bias settles through one first-order constant after stage_enable
  towards a closed level while fast_charge is closed, another towards the
  settled level once it opens, and a third in power-down;
- when fast_charge opens, the bias level dips by a fraction that falls
  and recovers through constants of its own;
- the supply current is the bias and mirror current, plus the stage
  current times the settled fraction, or the power-down current.

The model bench (`model`, model/model_bench.py) fits and judges these at
each corner from short runs of the extracted blocks in the same command.
The gain comes from each half of gersa_rf, cut at the driver gate, as a
four-port with its chip ground and supply as ports, joined with one ground
lead and one supply lead. The Rapp curve comes from amplitude steps of the
whole core held enabled, and the settling constants, the fast_charge step
and the currents from a wake-up of the whole core by the sequencer's
outputs for a release 1 ns after a rising clock edge, with the modelled
dip held to the envelope's own trough. The model is then
judged on a wake-up that it was not fitted to, from a release 2 ns before
a rising edge, and on the step near -3 dBm output that the Rapp fit leaves
out. model/sequence.py gives every edge time from the counts in
rtl/gersa_seq.sv. The design note "Model judged on the transistors" lists
the figures. `make bursts` runs 10 ms burst trains on the model fitted at
tt and writes doc/bursts_table.rst.

## Sequencer

rtl/gersa_seq.sv goes through the kit's stock OpenROAD flow for sky130hd
(flow/config.mk, flow/gersa_seq.sdc), with slow and fast Liberty corners
and a 5 % derate. The hand-placed OR gate keeps clk as its only load, and
the clock tree is built on the gated clock. The final netlist is turned
into kit transistors by scripts/verilog_to_spice.py, so the chain and
supply benches simulate the routed sequencer with every buffer that the
flow added. seq_flow times the routed layout one corner at a time with
OpenSTA and reads the router's violation count.

seq_bench (tb/run.sh) runs the RTL in ngspice through d_cosim against the
envelope model, with seeded releases at both clock levels and next to each
edge, power_down pulses in every state and a long READY, and checks every
output at every clock edge against a cycle-level reference and the model's
gain at each ready edge. It also runs a reset test in Icarus that fails on
any unknown output after reset, and lints the RTL with Verilator -Wall.

## Results

The table is written by scripts/results_table.py from the run that it
names, and the datasheet (doc/datasheet.rst) includes the same table.
"Transistors, extracted blocks" means that gersa_bias, gersa_mirror,
gersa_lna and gersa_drv are the netlists extracted from their layout
scripts (capacitance only), while gersa_decap, the routes between blocks
(with estimated loads) and the routed sequencer are schematic. Worst is
the worst of the five corners of signoff/corners.toml, or of the ten
mismatch samples, named beside it.

<!-- results table: generated by scripts/results_table.py -->

From extracted layout, make signoff at 8ccdce2.

| Figure | Limit | Typical (tt) | Worst (where) | From |
|---|---|---|---|---|
| Gain of the whole macro after wake-up, one transient, typical | at least 9 dB | 16.83 dB | 16.83 dB (tt) | transistors, extracted blocks |
| Gain of the whole macro after wake-up, one transient | at least 9 dB | 16.83 dB | 14.3 dB (ff_cold) | transistors, extracted blocks |
| S21 at 2.44 GHz from a 50 ohm source | at least 9 dB | 17.51 dB | 14.77 dB (ff_cold) | transistors, extracted blocks |
| Worst S11 from 2.40 to 2.48 GHz | at most -7 dB | -16.76 dB | -11.8 dB (ss_hot) | transistors, extracted blocks |
| Least Rollett factor K from 10 MHz to 10 GHz, to exceed 1 | at least 1 | 2.478 | 2.321 (ss_hot) | transistors, extracted blocks |
| Greatest \|delta\| from 10 MHz to 10 GHz, to stay below 1 | at most 1 | 0.7005 | 0.752 (ss_hot) | transistors, extracted blocks |
| Worst S12 from 2.40 to 2.48 GHz | at most -30 dB | -36.92 dB | -36.45 dB (ss_hot) | transistors, extracted blocks |
| S21 change at 2.44 GHz from -40 to 85 C, typical process, 1.8 V | at most 2 dB | 0.9432 dB | 0.9433 dB (tt) | transistors, extracted blocks |
| S21 at 2.44 GHz over mismatch samples | at least 9 dB |  | 17.22 dB (tt sample 7) | transistors, extracted blocks |
| Worst S11 from 2.40 to 2.48 GHz over mismatch samples | at most -7 dB |  | -16.01 dB (tt sample 9) | transistors, extracted blocks |
| Bias mirror error, untrimmed, mean and 3 sigma | reported |  | mean 8.286 %, 3 sigma 10.38 % (tt, 10 samples; 10 samples understate this spread, and 30 samples at tt give sigma 7.8 % against the first ratio, in the datasheet's section "Bias mirror error") | transistors, extracted blocks |
| Gain compression at -3 dBm output, one transient | at most 1 dB | 0.1603 dB | 0.1978 dB (ff_cold) | transistors, extracted blocks |
| Power-down release to output envelope within 1 dB of settled | at most 400 ns | 207 ns | 284.9 ns (ss_cold) | transistors, extracted blocks |
| Power-down supply current at fast process, 1.98 V, 85 C | at most 2 uA |  | 0.1399 uA (ff_hot) | transistors, extracted blocks |
| Active supply current, typical | at most 16 mA | 7.553 mA | 7.553 mA (tt) | transistors, extracted blocks |
| Constant-gm reference current after a slow supply ramp, the smaller of a ramp while enabled and a release from power-down | at least 20 uA | 81.47 uA | 62.12 uA (ss_cold) | transistors, extracted blocks |
| Model gain against the transistors, magnitude of the difference | at most 1 dB | 0.156 dB | 0.216 dB (ss_cold) | model against transistors, extracted blocks |
| Output 1 dB compression point | reported | 6.73 dBm | 6.73 dBm (tt) | model, fitted to extracted blocks |
| Energy per wake-up | at most 10 nJ | 3.208 nJ | 4.255 nJ (ff_hot) | model, fitted to extracted blocks |
| Self-checking sequencer bench around the model, failed checks | at most 0 |  | 0 | RTL, with the model |
| Icarus reset test, outputs unknown after reset | at most 0 |  | 0 | RTL, with the model |
| Worst setup or hold slack, slow corner, 5% derate | at least 0 ns |  | 0.2744 ns | routed layout of the sequencer |
| Worst setup or hold slack, fast corner, 5% derate | at least 0 ns |  | 0.209 ns | routed layout of the sequencer |
| Router violations of the sequencer's final layout | at most 0 |  | 0 | routed layout of the sequencer |
| Area of the constant-gm bias | reported |  | 5178 um2 (the bounding box of gersa_bias) | layout |
| Area of the bias mirror | reported |  | 15860 um2 (the bounding box of gersa_mirror) | layout |
| Area of the input cascode stage | reported |  | 10872 um2 (the bounding box of gersa_lna) | layout |
| Area of the driver cascode stage | reported |  | 13149 um2 (the bounding box of gersa_drv) | layout |
| Magnitude of the gain error at the ready edge | at most 1 dB | 0.05919 dB | 0.1683 dB (ss_cold) | transistors, extracted blocks |
| Power-down release to the ready edge | at most 400 ns | 375.1 ns | 375.9 ns (ss_cold) | transistors, extracted blocks |
| Magnitude of the gain error at the ready edge, release 2 ns before a clk edge | at most 1 dB | 0.06236 dB | 0.1709 dB (ss_cold) | transistors, extracted blocks |
| Power-down release to the ready edge, release 2 ns before a clk edge | at most 400 ns | 346.8 ns | 347.6 ns (ss_cold) | transistors, extracted blocks |
| Power-down release until the gain stays within 1 dB, release 2 ns before a clk edge | at most 400 ns | 178.8 ns | 257.1 ns (ss_cold) | transistors, extracted blocks |
| Settled gain after the re-wake against S21 on the same leads, magnitude | at most 1 dB | 0.6818 dB | 0.8865 dB (ss_hot) | transistors, extracted blocks |
| Settled gain after the re-wake against S21 on the same leads, release 2 ns before a clk edge, magnitude | at most 1 dB | 0.6819 dB | 0.8874 dB (ss_hot) | transistors, extracted blocks |
| Model gain at the ready edge against the transistors' settled gain, release before a clock edge, magnitude | at most 1 dB | 0.123 dB | 0.192 dB (ss_hot) | model against transistors, extracted blocks |
| Model wake time against the transistors', release before a clock edge, magnitude of the difference | at most 30 ns | 0 ns | 0.9 ns (ss_cold) | model against transistors, extracted blocks |
| Model gain error at the ready edge against the transistors', release before a clock edge, magnitude of the difference | at most 0.3 dB | 0.004 dB | 0.006 dB (ff_hot) | model against transistors, extracted blocks |
| Model compression at -3 dBm output against the transistors', magnitude of the difference | at most 0.2 dB | 0.069 dB | 0.147 dB (ff_cold) | model against transistors, extracted blocks |
| Input stage supply current, typical | at most 2 mA | 1.886 mA | 1.885 mA (tt) | transistors, extracted blocks |
| Driver stage supply current, typical | at most 5.5 mA | 5.198 mA | 5.198 mA (tt) | transistors, extracted blocks |
| Bias and mirror supply current together, typical | at most 0.5 mA | 0.4508 mA | 0.4508 mA (tt) | transistors, extracted blocks |
| Input stage mirror error, untrimmed, mean and 3 sigma | reported |  | mean 8.286 %, 3 sigma 10.38 % (tt, 10 samples; 10 samples understate this spread, and 30 samples at tt give sigma 7.8 % against the first ratio, in the datasheet's section "Bias mirror error") | transistors, extracted blocks |
| Driver stage mirror error, untrimmed, mean and 3 sigma | reported |  | mean 8.537 %, 3 sigma 7.038 % (tt, 10 samples; 10 samples understate this spread, and 30 samples at tt give sigma 4.7 % against the first ratio, in the datasheet's section "Bias mirror error") | transistors, extracted blocks |
| Area of the decoupling and DC-block network | reported |  | 67516 um2 (the bounding box of gersa_decap) | layout |
| Area of the routed sequencer | reported |  | 3600 um2 (the bounding box of gersa_seq) | layout |

<!-- end of results table -->

The chain and chain_before benches each wake one macro, let it sleep for
about 100 ns and wake it again, and measure only the re-wake: chain with
the release 1 ns after a rising clock edge, chain_before with the release
2 ns before one. The tone starts 60 ns before the measured release, so
the first wake steps at the clock's 50 ps and only the re-wake at the
carrier's 20 ps. The settled gain is the macro's own gain over the last
100 ns of the run, whose mean over one clock period must stay within
0.05 dB there, and each bench also
runs S21 of gersa_rf held enabled on the same leads and prints the gap
between the two (design note "Chain bench and its settled reference"). On
the extracted core the settled gain sits 0.47 to 0.89 dB below S21 (0.68 dB
at tt, `.ci/run` at 8ccdce2). About 0.15 dB of that is the transient's
integration, which reads a steady tone low at the chain's 20 ps step with
Gear's rule. The rest comes with the -25 dBm tone, which drives the output
to about -7 dBm, and was not broken down.

Each clock edge puts a bump of up to about 0.035 dB on the output for
about 2 ns, which the benches print as clock_ripple_db (at most 0.069 dB,
at ff_cold). The flatness check takes the clock-period mean, so that
these bumps do not read as drift.

The gain at the fast corners is 2.5 to 3 dB below that at tt, because the
cascoded bias core gives only about 1.1 times its typical current at ff_hot
(design note "Bias core supply rejection"). S21 still moves 0.84 to 1.07 dB
over the supply range on the extracted core, against the 0.5 dB design budget, and the bias
output branch keeps less than the 0.15 V headroom budget at ss_cold. Both
misses are listed in signoff/pending with three recorded attempts each.

Each block configuration holds one row on its own extracted block with
the other blocks schematic, and has zero DRC errors and an LVS match. In
the run above, signoff/gersa.toml ended SIGNOFF PASS with its three
planted faults caught (the mirror's filter array, the sequencer's early
ready and the model's settling polarity), and the five block
configurations each ended SIGNOFF PASS. Every row of signoff/gersa.toml
simulates the five drawn blocks and the routed sequencer extracted from
their layouts, so signoff reports each as "met" and none as "met on the
schematic".

Each bench's time at ss_cold is below, each run as one `signoff sim
CONFIG BENCH --corner ss_cold -j 1` on the extracted core while five to
nine other ngspice runs shared the eight cores (design note "Bench run
times"). The chain benches ran with the benches of commit 0542807 (design
note "Chain bench and its settled reference"), compression at 215a182,
model at 2f26ab8, gersa_drv's compression at d231cb1 with one other run
beside it, and the others at c87932e. The block configurations of
gersa_bias and gersa_lna run startup and sparams, which take seconds. `minutes` is each bench's limit in
its configuration.

| Configuration | Bench | Runs in CI | Time at ss_cold | minutes |
|---|---|---|---|---|
| gersa | chain | every corner | 11.7 min | 30 |
| gersa | chain_before | every corner | 11.9 min | 30 |
| gersa | compression | every corner | 5.6 min | 20 |
| gersa | model | every corner, and again for the filter-capacitor fault | 4.5 min | 30 |
| gersa | supply | tt and ff_hot | 7.1 min | 40 |
| gersa | mirror | ten samples at tt | 3.0 min | 30 |
| gersa | sparams | every corner, and ten samples at tt | 12 s a run | 30 |
| gersa | startup | every corner | 14 s | 30 |
| gersa | tempco | tt | 12 s | 30 |
| gersa_drv | compression | every corner | 2.6 min | 60 |
| gersa_mirror | supply | ff_hot | 6.8 min (at ff_hot) | 40 |

`.ci/run` on a clean clone with an empty HOME took 38.5 minutes (2307 s)
at commit 8ccdce2 and 41.3 minutes (2475 s) at dec4699, whose changes
from 8ccdce2 are documents only, each with every configuration at SIGNOFF
PASS, and CI prints its own time on its last line. The macro's rows took
25.1 and 30.2 minutes of it on the same benches, so the time varies by
about 3 minutes from run to run, and CI no longer stays within the 40
minutes reliably (listed in signoff/pending). It is 8.5 to 11.3 minutes
over the 30-minute aim. On a slower machine of the same kind, with eight
cores, `.ci/run` at ff62dcb (documents only changed from dec4699) took
50.9 minutes and failed, because compression at ff_cold ran past its 20
minutes while fourteen runs shared the cores. With the macro at `-j 8`,
CI at 0af7a76 passed on that machine in 65.4 minutes, with 3.8 minutes
left to that run (design note "Bench run times", section Runs beside each
other). The
attempts with these benches, and the run after every block was drawn:

| Attempt | Commit | CI | Macro rows | Macro faults | Change |
|---|---|---|---|---|---|
| before | 8a0d67e | 63 min | | | chain with a reference copy, compression at 10 ps over the whole ramp |
| 1 | 6ee5da1 | 47.5 min | 33.2 min | 13.1 min | one macro a chain run, chain_before beside it, compression stopping at its target |
| 2 | d132e74 | 44.4 min | 34.5 min | 8.7 min | `signoff run -j 12` on the macro, so that each model fault runs four corners at a time |
| 3 | 6dc1886 | 33.4 min | 24.3 min | 7.6 min | the chain benches' carrier on only for the re-wake, the first wake at a 50 ps step; the model's settling slip caught on the sequencer's bench, so only the filter-capacitor fault reruns the model bench |
| drawn | 8ccdce2 | 38.5 min | 25.1 min | 12.2 min | gersa_decap and the routed sequencer extracted in every row, and gersa_decap's own configuration |
| load | 0af7a76 | 65.4 min | 42.7 min | 21.1 min | `signoff run -j 8` on the macro, so that at most ten runs share the eight cores, after fourteen runs timed out compression at ff_cold at ff62dcb (50.9 min, SIGNOFF FAIL), on a machine slower than the runs above |

The build and tests take about 1.5 minutes, and the five block
configurations run one after another beside the macro's rows and end
before them (the last at 32 minutes in the run at 8ccdce2). signoff
starts the runs in the order of the rows that read them, so
chain_before, which only project rows read, starts after the locked rows'
runs, and the planted faults run last. The macro's rows and faults set
the time, and the runs are bound by the cores. The extracted sequencer
costs each chain run about 16 % (design note "Sequencer layout in the
sign-off"), and the filter-capacitor fault, which reruns the model bench
at every corner on the extracted core, took nearly all of the faults' 12
minutes. The 30-minute aim needs less simulation still, most likely in the
chain benches, whose sequencer transistors take most of each time point
(design note "Cost of a chain time point").

## Using it

The project needs ngspice, OpenVAF, Icarus Verilog, Verilator, xschem, Yosys with
read_slang, OpenROAD and the OpenROAD flow scripts under `FLOW_HOME`
(default /opt/orfs/flow), Magic, Netgen, KLayout, GNU make, Python 3 with
the packages in requirements.txt, the SKY130A kit under `PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a last line of
`SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that
every failure is listed in signoff/pending.

To build the netlists, the sequencer's cells and the four layouts:

```
make
```

To run the main benches once at the typical corner:

```
make sim-tt
```

To run the measurement scripts' tests:

```
make test
```

The test command, which CI runs, builds everything from source, runs the
tests and runs `signoff run` on each configuration in signoff/ (the
macro's and one for each drawn block):

```
make check
```

The sequencer's own benches (the RTL in ngspice through d_cosim with the
envelope model, the Icarus reset test and the Verilator lint) run on their
own with `make seq-bench`, which leaves its logs and waveforms in
build/tb/seq_bench.

Runs too long for CI are make targets whose results are kept in doc/:
`make crossings` (each block's shortest benches at the crossings of
process, supply, temperature and passives) and `make mismatch` (30 seeded
samples), and `make bursts` (burst trains on the model). `make plots` draws
the layout pictures with `$PYTHON_EXE`, which must have the klayout
module, and the datasheet's curves from the last `make signoff`.

## Documents

The folder doc/ holds the datasheet, the design review, with each case
found in the plan, in the first circuit and in the later work, its fix and
the bench or test that covers it,
the crossings and 30-sample runs, and one design note for each failure met
on the way, with its cause and fix.
