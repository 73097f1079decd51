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

RESULTS_TABLE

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

- doc/design_review.rst: the cases found in the plan, their fixes and the
  benches that cover them.
- doc/notes/: design failures met on the way, with their cause and fix.
