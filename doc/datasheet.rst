GERSA datasheet
===============

GERSA is a 2.44 GHz transmit driver amplifier for a wireless
microcontroller on SKY130. It takes a 50 ohm signal from the radio to the
50 ohm input of a power amplifier with about 18 dB of gain at the typical
corner. Two cascode stages are biased from a constant-gm beta-multiplier on
res_high_po, so their transconductance follows that resistor and the gain
holds within about 1 dB from -40 to 85 C. Between bursts you put the macro
in power-down, where it draws well under 1 uA, and a sequencer clocked at
32 MHz brings it back to full gain in 374 ns.

Block diagram
-------------

::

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

The three coils (Lin, L1 and L2) are placed off the core, with a Q of 10
at 2.44 GHz. Everything else is on the core.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Function
   * - rf_in
     - input
     - RF input, 50 ohm, DC-blocked on the core, through the off-core coil Lin
   * - rf_out
     - output
     - RF output into a 50 ohm load, DC-blocked on the core
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - ground
     - common ground of both stages, the bias and the sequencer
   * - clk
     - input
     - 32 MHz clock, running whenever the macro is to wake
   * - power_down
     - input
     - high: every branch off and every register reset; a falling edge starts a wake-up
   * - ready
     - output
     - high once the gain is within 1 dB of its settled value

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Condition
     - Range
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 32 MHz, 1 ns edges
   * - Source and load
     - 50 ohm
   * - Supply lead (design value)
     - 1 nH and 0.5 ohm to vdd, 0.1 nH and 0.05 ohm to ground
   * - Ground lead inductance
     - at most 0.2 nH
   * - Coils
     - Lin 5.8 nH, L1 5.6 nH, L2 4.5 nH, each with a Q of 10 at 2.44 GHz

Hold power_down high while vdd ramps. The sequencer has no power-on reset,
and a ramp with power_down low leaves its registers unknown.

The macro was designed and simulated with the supply lead above, and its
gain depends on the ground impedance that you give it. About 0.8 dB of the
typical gain comes from feedback through the 0.1 nH ground lead, because
the output current returns through it (design note "Model gain and the
shared ground lead"). A longer ground lead raises the gain and lowers the
stability margin.

The ground lead was swept from 0 to 0.5 nH in steps of 0.1 nH with the
sparams bench at all five corners, on the extracted blocks and routed
sequencer with the routes between blocks as schematic (document "Ground
lead sweep", `make ground-sweep` at commit a225d47). Up to 0.2 nH, K stays
above 1 and S21 within 1 dB of its 0.1 nH figure at every corner, so
0.2 nH is the largest ground inductance that you can give the macro. At
0.2 nH, S21 is 0.94 dB above its 0.1 nH figure at ss_hot and the worst
in-band S11 is -8.1 dB. The sweep drives stage_enable, fast_charge and
power_down through 100 ohm from sources on the bench's ground, not from
the sequencer's output cells on the macro's rails. The stage_enable
switches sit in series with the gate bias lines vb_cs1 and vb_cs2, so the
drive of these pins can move K near 10 GHz, and the sweep's K is not the
margin of the macro in use; no sweep with the pins driven by the
sequencer was run here. At 0.3 nH K falls to 0.84 at ss_hot. The sweep
has no point between 0.2 and 0.3 nH, so keep the ground lead near 0.1 nH
where you can (design note "Ground lead inductance").

Electrical characteristics
--------------------------

The table lists every row of the specification and the project's own rows,
from one run of `make signoff` (named in the table's first line). Rows
marked "transistors, extracted blocks" simulate gersa_bias, gersa_mirror,
gersa_lna, gersa_drv, gersa_decap and the routed sequencer as the netlists
extracted from their layouts (capacitance only), with the routes between
blocks as schematics carrying estimated loads. Model rows come from the envelope model fitted at each corner to
runs of the same extracted blocks. Worst is the worst of the five corners,
or of the ten mismatch samples at tt, named beside it.

.. include:: results_table.rst

Corners: tt is typical at 1.8 V and 27 C, ss_hot and ss_cold are slow
devices with high res_high_po and MIM at 1.62 V and 85 or -40 C, and
ff_hot and ff_cold are fast devices with low passives at 1.98 V. Runs at
the crossings of these (slow and cold at nominal supply, fast and hot at
low supply, passives against devices) are recorded in the document
"Crossings and mismatch".

Bias mirror error
-----------------

The bias has no trim, so each stage carries its designed ratio of iref
(21.56 for the input stage, 59.30 for the driver) times one plus its
mirror error. A positive error means more current than designed. The
table gives each stage's error over ten fixed-seed mismatch samples of
the mirror bench, on the extracted blocks with the routes between blocks
as schematic, at commit d6d03c5::

   signoff sim signoff/gersa.toml mirror --corner tt,ss_cold

.. list-table::
   :header-rows: 1

   * - Stage
     - Corner
     - Mean
     - 3 sigma of the ten
     - Least and greatest sample
   * - Input stage (error1_pct)
     - tt
     - +8.8 %
     - 11.9 %
     - +3.5 % and +17.9 %
   * - Driver (error2_pct)
     - tt
     - +8.5 %
     - 7.0 %
     - +5.4 % and +13.4 %
   * - Input stage (error1_pct)
     - ss_cold
     - +4.9 %
     - 14.3 %
     - -1.3 % and +15.9 %
   * - Driver (error2_pct)
     - ss_cold
     - +4.2 %
     - 8.5 %
     - +0.3 % and +10.0 %

Sigma is the standard deviation of the ten samples, and ten samples
understate this spread. The mirror bench's 30 seeded samples at tt in the
document "Crossings and mismatch" (`make mismatch` at commit a86c3cb, with
gersa_mirror then a schematic) give a sigma of 7.8 % for the input stage
and 4.7 % for the driver, taken against the first circuit's ratios (25 and
68.75 times iref). Against the present ratios the same currents spread
16 % wider, a sigma of about 9.0 % and 5.4 % and a 3 sigma of about 27 %
and 16 %, more than twice the ten samples' figures. No 30-sample draw was
made at ss_cold. Take the spread of the stage currents from the 30
samples, and the ten samples above for their mean, least and greatest
only. The row "Bias mirror error" in the table above is the input
stage's, which has the wider spread.

Wake-up
-------

A falling edge of power_down starts the sequence below on the rising edges
of clk. The clock is gated by power_down in a hand-placed OR gate, so the
release itself never makes a clock edge, and the first edge that counts is
a real rising edge of clk.

.. list-table::
   :header-rows: 1

   * - Rising edge after the release
     - Time (release 1 ns after an edge)
     - fast_charge
     - stage_enable
     - ready
   * - before the first
     - 0
     - 1
     - 0
     - 0
   * - 1 and 2 (reset synchroniser)
     - 30 and 61 ns
     - 1
     - 0
     - 0
   * - 4
     - 124 ns
     - 1
     - 1
     - 0
   * - 10
     - 311 ns
     - 0
     - 1
     - 0
   * - 12
     - 374 ns
     - 0
     - 1
     - 1

A release 2 ns before a rising edge raises ready 28 ns sooner after the
release, so the stages have 28 ns less to settle, and the chain bench
measures both cases. A power_down pulse at any time returns every
output to the first line of the table.

.. figure:: plots/wakeup.png

   Output envelope of the macro woken again after a short sleep, against
   its settled level, with power_down, fast_charge, stage_enable and ready,
   at tt (chain bench).

Burst trains
------------

The envelope model runs trains too long for transistors. Each burst wakes
the macro with the sequence above, holds a -25 dBm tone through it, and
powers down. The model's parameters are the ones that the model bench
fitted at tt on the extracted blocks, and you can remake the table with
`make bursts`, which names its run above the table.

.. include:: bursts_table.rst

The average current is dominated by the active current times the duty
cycle, and the energy of each wake-up is that from the release to the ready
edge.

Curves
------

.. figure:: plots/sparams.png

   S21 and S11 against frequency at the five corners (sparams bench). The
   band 2.40 to 2.48 GHz is shaded, and the dashed lines are the limits.

.. figure:: plots/gain_temperature.png

   S21 at 2.44 GHz against temperature at tt, 1.8 V (tempco bench).

.. figure:: plots/compression.png

   Gain against output power at tt: the compression bench on transistors
   from the end of its fast ramp (60 ns) up to its -3 dBm target, and the
   envelope model's Rapp curve.

Layout
------

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Drawn by
   * - gersa_bias
     - 5178 um2 (60.9 x 85.0 um)
     - layout/gersa_bias.tcl
   * - gersa_mirror
     - 15860 um2 (142.6 x 111.2 um)
     - layout/gersa_mirror.tcl
   * - gersa_lna
     - 10872 um2 (107.2 x 101.4 um)
     - layout/gersa_lna.tcl
   * - gersa_drv
     - 13149 um2 (129.7 x 101.4 um)
     - layout/gersa_drv.tcl
   * - gersa_decap
     - 67516 um2 (267.4 x 252.5 um)
     - layout/gersa_decap.tcl
   * - gersa_seq
     - 60 x 60 um die of the OpenROAD flow
     - flow/config.mk

.. figure:: plots/gersa_bias_layout.png

   gersa_bias

.. figure:: plots/gersa_mirror_layout.png

   gersa_mirror

.. figure:: plots/gersa_lna_layout.png

   gersa_lna

.. figure:: plots/gersa_drv_layout.png

   gersa_drv

.. figure:: plots/gersa_decap_layout.png

   gersa_decap

What was not run
----------------

- No noise analysis was run, so the datasheet gives no noise figure.
- S22 has no row. It was not measured in the run above.
- The routes between blocks are not drawn and carry estimated loads.
- CI draws its ten mismatch samples at tt only. The mirror error above
  was also drawn at ss_cold outside CI, and the document "Crossings and
  mismatch" holds 30 samples.
- S21 moves 0.84 to 1.07 dB over the supply range on the extracted core
  (tt, ss_cold and ff_hot) against a 0.5 dB design budget, and the bias
  output branch keeps 0.11 and 0.08 V over Vdsat at ss_cold and 1.62 V
  against a 0.15 V budget (schematic). Both are listed as open in
  signoff/pending with their attempts.
- The extraction gives capacitance only, so the stress surroundings of the
  replica and core fingers, the gate networks, the series metal of R1 and
  RO and the current density of the wires are in no figure above. Each
  block's design note holds them as hand calculations from the kit's
  parameters, within the budgets of the architecture, and the stress of the
  drawn replica and core fingers as schematic runs with sa and sb set
  (design notes "Bias core layout", "Bias mirror layout", "Layout of the two RF stages" and
  "Layout of the decoupling block").
- Reliability, ESD and ageing were not simulated.
