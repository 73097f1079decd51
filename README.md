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
designed for. In the chain bench the enabled reference copy has leads of
its own, so that the woken copy cannot pull its supply.

Each drawn block is a Magic script that places the kit's device generators
(`make layout` writes build/layout/CELL.gds). The block's own configuration,
signoff/CELL.toml, holds its DRC, its LVS and one row simulated with that
block extracted, and signoff/gersa.toml simulates every row with all four
blocks extracted together.

| Block | Area | Picture |
|---|---|---|
| gersa_bias | 20070 um2 (202 x 99 um) | doc/plots/gersa_bias_layout.png |
| gersa_mirror | 36086 um2 (181 x 199 um) | doc/plots/gersa_mirror_layout.png |
| gersa_lna | 9927 um2 (101.5 x 97.8 um) | doc/plots/gersa_lna_layout.png |
| gersa_drv | 11003 um2 (112.5 x 97.8 um) | doc/plots/gersa_drv_layout.png |

## Results

Every figure below comes from the `.ci/run` of commit 8a0d67e on a clean
clone, with ../shared beside it and an empty HOME, on 22 December 2026. Its
`signoff run signoff/gersa.toml` ended SIGNOFF OPEN, with only the rows of
the parts not built yet open, and the four block configurations each
ended SIGNOFF PASS. In that run gersa_bias, gersa_mirror, gersa_lna and
gersa_drv are the netlists extracted from their layout scripts
(capacitance only), and gersa_decap, the sequencer and the routes between
blocks are schematic, with estimated loads on the routes. "Worst" is the
worst of the five corners of signoff/corners.toml, named beside it.

| Figure | Bench | Limit | Typical (tt) | Worst |
|---|---|---|---|---|
| Gain of the whole macro after wake-up, -25 dBm tone | chain | at least 9 dB | 17.6 dB | 14.9 dB (ff_cold) |
| S21 at 2.44 GHz | sparams | at least 9 dB | 18.1 dB | 15.3 dB (ff_cold) |
| Worst S11, 2.40 to 2.48 GHz | sparams | at most -7 dB | -16.1 dB | -10.9 dB (ss_hot) |
| Worst S12, 2.40 to 2.48 GHz (stretch) | sparams | at most -30 dB | -36.7 dB | -36.1 dB (ss_hot) |
| Least Rollett K, 10 MHz to 10 GHz | sparams | above 1 | 3.31 | 3.15 (ss_hot) |
| Greatest \|delta\|, 10 MHz to 10 GHz | sparams | below 1 | 0.75 | 0.80 (ss_hot) |
| Gain change from -40 to 85 C | tempco | at most 2 dB | 0.95 dB | tt only |
| S21 over ten mismatch samples | sparams | at least 9 dB | 16.7 dB (worst sample) | tt only |
| Worst S11 over ten mismatch samples | sparams | at most -7 dB | -15.6 dB (worst sample) | tt only |
| Gain compression at -3 dBm output | compression | at most 1 dB | 0.17 dB | 0.20 dB (ff_cold) |
| Wake-up, release to within 1 dB of settled | chain | at most 400 ns | 210 ns | 324 ns (ff_cold) |
| Ready edge after the release | chain | at most 400 ns | 374.5 ns | 374.8 ns (ss_cold) |
| Gain error at the ready edge, worse of two release phases | chain | at most 1 dB | 0.09 dB | 0.24 dB (ss_cold) |
| Power-down supply current | supply | at most 2 uA at ff_hot | | 0.14 uA (ff_hot) |
| Active supply current | supply | at most 16 mA at tt | 7.54 mA | tt only |
| Input stage, driver, bias and mirror currents | supply | 2.0, 5.5 and 0.5 mA at tt | 1.88, 5.20 and 0.45 mA | tt only |
| Bias current after start-up | startup | at least 20 uA | 81.4 uA | 62.1 uA (ss_cold) |
| Bias mirror error, untrimmed (reported) | mirror | none | mean +12.3 %, 3 sigma band -3.1 to +27.6 % over ten samples | tt only |

The chain bench measures a release 1 ns after a rising clock edge and one
2 ns before a rising edge, and prints the worse of each figure. Its gain
sits 0.4 to 0.8 dB below S21 at every corner. About 0.15 dB of that is
the transient's integration, which reads a steady tone low at the chain's
20 ps step with Gear's rule. The rest comes with the -25 dBm tone, which
drives the output to about -7 dBm, and was not broken down in these runs.
In the first circuit the chain read 1.0 dB above S21, and almost all of that came from the two copies sharing
their supply leads and from a free time step (the design review, case C2).

The gain at the fast corners is 2.5 to 3 dB below that at tt, because the
cascoded bias core gives only about 1.1 times its typical current at ff_hot
(design note "Bias core supply rejection"). S21 still moves 0.7 to 1.0 dB
over the supply range, against the 0.5 dB design budget, and that miss is
listed in signoff/pending.

Each block configuration holds one row on its own extracted block with
the other blocks schematic: iref after start-up at least 62.1 uA
(gersa_bias), power-down current 0.14 uA at ff_hot (gersa_mirror), worst
S11 -11.2 dB (gersa_lna) and compression 0.24 dB (gersa_drv). Each has
zero DRC errors and an LVS match.

CI took 3789 s (63 minutes) on this 8-core machine, which misses the
30-minute aim. The chain bench runs about 38 minutes a corner on the
extracted netlists, where the driver alone is 240 single-finger devices in
each copy, and the five corners run side by side.

The envelope model, the sequencer's own benches and flow, and the
datasheet are not built yet, so their rows are open and listed in
signoff/pending, with the design budgets that are not met and the places
where the design departs from the architecture.

## Using it

The project needs ngspice, Icarus Verilog, Verilator, xschem, Yosys with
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
samples). `make plots` draws the layout pictures with `$PYTHON_EXE`, which
must have the klayout module.

## Documents

The folder doc/ holds the design review, with each case found in the plan
and in the first circuit, its fix and the bench or test that covers it,
the crossings and 30-sample runs, and one design note for each failure met
on the way, with its cause and fix.
