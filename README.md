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

| Cell | Contents | Source |
|---|---|---|
| gersa_bias | beta-multiplier of unit RF fingers (W 4 um, L 0.15 um, K = 32), start-up, power-down | xschem/gersa_bias.sch |
| gersa_mirror | 1:40 cascode-stack replicas, cascode bias, RC filters with fast-charge gates, stage_enable switches, pull-downs | xschem/gersa_mirror.sch |
| gersa_lna | 40-finger cascode, 243 ohm input termination, Csh, 124 ohm load shunt, gate resistor, cascode bypass | xschem/gersa_lna.sch |
| gersa_drv | 120-finger cascode, Cout, 138 ohm drain load, gate resistor, cascode bypass | xschem/gersa_drv.sch |
| gersa_decap | Cin, Ccc, supply branches for vdd_lna and vdd_drv, MIM decoupling | xschem/gersa_decap.sch |
| gersa_rf | the five analog blocks and the coils | spice/gersa_rf.spice |
| gersa_seq | wake-up sequencer, synthesised to sky130_fd_sc_hd | rtl/gersa_seq.sv |
| gersa | the macro: gersa_rf and gersa_seq | spice/gersa.spice |

The macro's ports are rf_in, rf_out, vdd, vss, clk, power_down and ready.
power_down must be held high while vdd ramps, because the sequencer has no
power-on reset. Each wake-up takes twelve clock edges from the release of
power_down to ready (375 ns at 32 MHz): two for the reset synchroniser, one
to leave reset, two with the bias charging, four with the stages enabled
and fast_charge still closed, and three to settle.

Every bench feeds the macro through a supply lead of 1 nH and 0.5 ohm and a
ground lead of 0.1 nH and 0.05 ohm, which is the supply impedance the macro is
designed for.

## Results

Every figure below comes from the schematic netlists (no layout has been drawn
yet), in the run `signoff run signoff/gersa.toml` of 21 December 2026, whose
verdict was SIGNOFF OPEN. "Worst" is the worst of the five corners of
signoff/corners.toml (tt, ss_hot, ss_cold, ff_hot, ff_cold), and the corner
is named beside it.

| Figure | Bench | Limit | Typical (tt) | Worst |
|---|---|---|---|---|
| Gain of the whole macro after wake-up, -25 dBm tone | chain | at least 9 dB | 20.9 dB | 19.4 dB (ss_cold) |
| S21 at 2.44 GHz | sparams | at least 9 dB | 19.8 dB | 18.3 dB (ss_cold) |
| Worst S11, 2.40 to 2.48 GHz | sparams | at most -7 dB | -18.9 dB | -13.7 dB (ss_hot) |
| Worst S12, 2.40 to 2.48 GHz (stretch) | sparams | at most -30 dB | -36.8 dB | -35.9 dB (ss_hot) |
| Least Rollett K, 10 MHz to 10 GHz | sparams | above 1 | 2.94 | 2.62 (ff_hot) |
| Greatest \|delta\|, 10 MHz to 10 GHz | sparams | below 1 | 0.67 | 0.70 (ss_hot) |
| Gain change from -40 to 85 C | tempco | at most 2 dB | 1.66 dB | tt only |
| S21 over ten mismatch samples | sparams | at least 9 dB | 18.8 dB (worst sample) | tt only |
| Gain compression at -3 dBm output | compression | at most 1 dB | 0.31 dB | 0.38 dB (ss_cold) |
| Wake-up, release to within 1 dB of settled | chain | at most 400 ns | 224 ns | 356 ns (ss_cold) |
| Ready edge after the release | chain | at most 400 ns | 374 ns | 375 ns (ss_cold) |
| Gain error at the ready edge | chain | at most 1 dB | 0.06 dB | 0.73 dB (ss_cold) |
| Power-down supply current | supply | at most 2 uA at ff_hot | 0.006 uA | 0.15 uA (ff_hot) |
| Active supply current | supply | at most 16 mA at tt | 8.71 mA | tt only |
| Bias current after start-up | startup | at least 20 uA | 83.0 uA | 53.2 uA (ss_cold) |
| Bias mirror error, untrimmed (reported) | mirror | none | mean 10.5 %, sigma 6.7 % over ten samples | tt only |

Up to -3 dBm output, the largest drain-source voltage across any RF device
is 1.68 V and the largest drain-gate voltage 0.96 V, both on the driver's
cascode at ff_cold (compression bench, the same schematic netlists). The
drains swing above vdd, but no device sees more than 1.98 V, the top of the
supply range.

The chain's gain sits about 1 dB above S21. The -25 dBm tone drives the
output to about -4 dBm, and in the chain run at tt the enabled reference
copy's gain rose by about 0.9 dB in the 550 ns after the tone started, so
most of the difference is the bias moving with the signal. The transient's
step adds about 0.2 dB, as the compression bench showed when it was run at
two step sizes.

The ready edge and the gain error at it are the project's own rows, which
hold ready to its meaning. The envelope model, the sequencer's own benches
and flow, and the layouts are not built yet, so their rows are open and
listed in signoff/pending.

## Using it

The project needs ngspice, xschem, Yosys with read_slang, GNU make, Python 3
with the packages in requirements.txt, the SKY130A kit under `PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS`
from `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failure is
listed in signoff/pending.

To run the main benches once at the typical corner:

```
make sim-tt
```

To run the measurement scripts' tests:

```
make test
```

The test command, which CI runs, builds every netlist and the sequencer's
cells from source, runs the tests and runs `signoff run` on
signoff/gersa.toml:

```
make check
```

## Documents

The folder doc/ holds the design review, with each case found in the plan,
its fix and the bench that covers it, and one design note for each failure
met on the way, with its cause and fix.
