S21 spread over mismatch
========================

Each stage's current is a copy of iref through its replica, so S21 moves
with every threshold and resistor that sits between the core and the
stages' RF fingers. The budget of GERSA architecture, section Budgets,
holds S21 to one sigma of 0.7 dB at tt and ss_cold within the 0.5 mA that
the bias and mirror may draw. The design misses it, and the sizing that
would meet it does not fit that current.

Spread as drawn
---------------

Each figure is ten seeded samples (seeds 1 to 10), as the sign-off draws
them, on the first layouts.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Corner
     - Mean and range
     - Sigma
     - Run
   * - extracted blocks
     - tt
     - 18.45 dB, 16.64 to 19.88 dB
     - 0.90 dB
     - `.ci/run` at 6dc1886
   * - extracted blocks
     - ss_cold
     - 18.26 dB, 15.99 to 20.09 dB
     - 1.13 dB
     - `signoff sim signoff/gersa.toml sparams --corner ss_cold` at cc2d677
   * - schematic
     - tt
     - 17.70 dB, 15.96 to 18.87 dB
     - 0.75 dB
     - `signoff sim signoff/gersa.toml sparams --corner tt,ss_cold --schematic` at cc2d677
   * - schematic
     - ss_cold
     - 18.29 dB, 16.07 to 19.70 dB
     - 0.95 dB
     - the same run

The blocks were then redrawn, with the replica and core fingers in
shared-diffusion strips and dummies that add devices to each draw, and the
input match retuned. On the redrawn extraction (`signoff sim
signoff/gersa.toml sparams --corner tt,ss_cold` at 3c13b8e) the sign-off's
ten samples read less than before, and thirty samples (`--samples 30`,
the same run otherwise) read about as much as the schematic, so the
ten-sample figure is a kind draw and not a smaller spread:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Corner
     - Ten samples
     - Thirty samples
   * - redrawn, extracted
     - tt
     - 17.22 to 18.85 dB, sigma 0.52 dB
     - 17.64 dB, 16.14 to 19.26 dB, sigma 0.76 dB
   * - redrawn, extracted
     - ss_cold
     - 16.79 to 18.80 dB, sigma 0.63 dB
     - 17.33 dB, 15.44 to 19.33 dB, sigma 0.95 dB
   * - redrawn, schematic (fc3ad9c, C3 13.5 um)
     - tt
     - 17.18 to 19.22 dB, sigma 0.73 dB
     -
   * - redrawn, schematic (fc3ad9c, C3 13.5 um)
     - ss_cold
     - 17.55 to 20.21 dB, sigma 0.93 dB
     -

Ten samples give a sigma to within about 30 % either way, so the thirty
samples are the figure that this note compares with the budget.

Causes
------

The kit's mismatch model moves each nfet_01v8 threshold by
3.356 mV um / sqrt(W L), times the geometry factor of its delvto
expression (1.59 for a 4 um by 0.15 um unit), and each pfet_01v8
threshold by 5.856 mV um / sqrt(W L) (models_global.spice and
models_fet.spice of the kit's combined models). A res_high_po body varies
by 2.06 % / sqrt(W L) and its head by 6.3 % / sqrt(W).

The table gives the change of S21 at tt when each group's threshold (or
resistance) moves by its own one sigma, the whole group together. It was
run on the schematic decks of the run above, with a DC source in series
with each group's gates (or the group's resistor lengths stretched), by a
script outside the project. The root sum of squares is 0.81 dB, against
0.75 dB from the ten samples.

========================  ===========  ============  =========
Group                     Area (um2)   One sigma     S21 (dB)
========================  ===========  ============  =========
Core 1x pair (M1)         1.2          4.87 mV       +0.50
Input stage replica       0.6          6.89 mV       +0.49
Driver replica            1.8          3.98 mV       +0.31
iref diodes (MD)          25.6         1.16 mV       -0.17
Input stage sources       13.8         1.58 mV       +0.10
Input stage RF device     24           0.94 mV       -0.07
Driver sources            38.0         0.95 mV       +0.07
Output copy resistor RO   2 x 15.3     0.51 %        -0.05
Output copy (MO)          45.6         0.79 mV       -0.05
Driver RF device          72           0.54 mV       -0.04
Core Kx array (M2)        38.4         0.86 mV       -0.04
Input stage load          2 x 17.8     0.51 %        +0.03
Core PMOS mirror          2 x 204.8    0.41 mV       +0.03 each
Core resistor R1          2 x 18.9     0.45 %        -0.03
Replica cascodes          0.6 and 1.8  6.89, 3.98 mV  +0.03, +0.02
Driver load and feeds                  0.3 to 0.5 %  +0.02
========================  ===========  ============  =========

Three groups set the spread: the core's 1x pair and the two replicas.
The load resistors and the MIMs hardly matter.

What the current allows
-----------------------

The 1x pair cannot simply be widened. The core runs near moderate
inversion, so doubling both arrays at the same current needed R1 cut to
about half to hold the nominal S21, and the lower I R1 undoes the smaller
threshold sigma. A longer core halves its sigma, but a core of another
length no longer tracks the RF fingers over process. A larger replica
costs its share of the stage current: the input stage's replica at two
units draws another 47 uA, which brings the bias and mirror to 0.497 mA
against 0.5 mA, and the driver's has no room at all.

Attempts
--------

Each attempt changed a copy of the schematic decks above and drew the same
ten seeds at tt and ss_cold. None reached 0.7 dB at ss_cold, even on the
schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - S21 at tt
     - S21 at ss_cold
   * - 1
     - input stage replica at 2 units (1:20), its cascode and sources doubled
     - 18.07 dB, sigma 0.81 dB
     - 18.75 dB, sigma 1.00 dB
   * - 2
     - attempt 1 and the core's M1 and M2 at twice W and L, R1 cut to hold S21 at tt
     - 18.07 dB, sigma 0.55 dB
     - 16.67 dB, sigma 0.74 dB
   * - 3
     - attempt 2 and the iref diodes and both stages' sources at twice W and L
     - 18.23 dB, sigma 0.58 dB
     - 16.91 dB, sigma 0.78 dB

Attempt 1 moves the draws with its new devices, so its ten samples read no
better, though the table above predicts 0.73 dB. Attempt 2 gets closest,
but its longer core loses 2.1 dB of S21 at ss_cold, which is the tracking
that the core exists for. The spread stays on the open list with the
thirty-sample figures of the redrawn extraction, and the gain steps of a
later mode trim what remains.
