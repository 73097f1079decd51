Crossings and mismatch
======================

The corners of the sign-off pair slow devices with high passives and fast
devices with low passives. The runs below take each block's shortest
benches to the crossings that the specification's ranges also allow, and
draw 30 mismatch samples where the sign-off draws ten. They run outside CI
(`make crossings` and `make mismatch`), and their results are kept here,
failures too.

The runs were made on 22 December 2026 in the work tree at commit a86c3cb,
with gersa_bias, gersa_lna and gersa_drv extracted from their layout
scripts and gersa_mirror and gersa_decap as schematics. The mirror's
schematic was the one committed next, in e6b013b. The mirror bench's
script was then still given the first circuit's replica ratios (25 and
68.75 times iref), so every mirror error below is taken against ratios
16 % above the present ones (21.56 and 59.30).

Crossings
---------

`make crossings` runs startup, mirror and sparams at each crossing through
crossings/gersa_crossings.toml, which adds these corners to the sign-off
configuration:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_cold_nominal
     - ss
     - 1.62 V
     - -40 C
     - nominal
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_hot_low_passives, ss_cold_low_passives
     - ss
     - 1.62 V
     - 85 C, -40 C
     - low
   * - ff_hot_high_passives, ff_cold_high_passives
     - ff
     - 1.98 V
     - 85 C, -40 C
     - high
   * - sf, fs
     - sf, fs
     - 1.8 V
     - 27 C
     - nominal

.. include:: crossings_table.rst

Every row that these benches carry is met at every crossing. The lowest
S21 is 14.6 dB (fast devices at low supply and 85 C), the worst S11 is
-12.0 dB (fast devices with high passives at 85 C), K stays above 3 and
delta below 0.77, and iref after start-up is at least 49 uA. The mirror
error is reported only.

The supply bench was also run at ff_hot_high_passives, where the first
circuit's sequencer failed under a coarse step. It woke with ready
374.3 ns after the release, drew 6.84 mA active and 0.134 uA in
power-down.

The gain change from -40 to 85 C was run with the tempco bench at the
ss_cold and ff_hot corners (process, supply and passives of each), and is
1.12 dB and 0.61 dB against the 2 dB that the specification sets at tt.

Mismatch
--------

`make mismatch` draws 30 seeded samples of sparams at ss_cold and of the
mirror bench at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - 30 samples
     - Worst sample
   * - S21 at ss_cold
     - 18.03 dB
     - 16.32 to 20.03 dB, sigma 1.06 dB
     - 16.32 dB (sample 25)
   * - Worst S11 at ss_cold
     - -11.37 dB
     - -11.98 to -10.55 dB, sigma 0.43 dB
     - -10.55 dB (sample 1)
   * - iref at tt
     - 82.0 uA
     - 73.7 to 88.8 uA, sigma 3.6 uA
     -
   * - Input stage current against the first ratio, tt
     -
     - -20.6 to +15.5 %, sigma 7.8 %
     -
   * - Driver current against the first ratio, tt
     -
     - -17.4 to +2.4 %, sigma 4.7 %
     -

The worst S21 sample lies 1.7 dB below the nominal, against the 1.5 dB
that the mismatch budget allows for the worst of ten samples. The input
stage's replica is a single unit finger, and its 7.8 % sigma is the main
share. The S21 and S11 rows still hold in every sample.

S21 sigma against its budget
----------------------------

Before the blocks were redrawn, S21 had one sigma of 0.90 dB at tt
(`.ci/run` at 6dc1886) and 1.13 dB at ss_cold (`signoff sim
signoff/gersa.toml sparams --corner ss_cold` at cc2d677) over the
sign-off's ten samples on the extracted core, against the 0.7 dB budget.
Three resizings, drawn on copies of the schematic decks with the same
seeds, gave at best 0.55 dB at tt and 0.74 dB at ss_cold, and that one
lost 2.1 dB of S21 at ss_cold, so the design keeps its sizes. After the
redraw, thirty samples on the extracted core give 0.76 dB at tt and
0.95 dB at ss_cold (`signoff sim signoff/gersa.toml sparams --corner
tt,ss_cold --samples 30` at 3c13b8e), and the miss stays on the open
list. The causes and the attempts are in the design note "S21 spread over
mismatch".
