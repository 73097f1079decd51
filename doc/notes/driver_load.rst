Driver drain load and supply branch
===================================

With only L2, Cout and a coil of Q 10, matching S22 leaves about 500 ohm
at drain2. That gave 16.6 dB across the driver and a 0.74 V drain swing,
with 1.93 V across the cascode at -3 dBm output. No choice of L2 and Cout
gave both S22 under -10 dB and a gain of 4 to 8 dB. A 138 ohm res_high_po
load in series with a 5.45 pF MIM from drain2 to vss sets the drain
resistance, for 8.2 dB and a drain peak of 2.03 V at tt. The driver's gain
is then gm times a res_high_po load, like the input stage's.

A 10 kohm gate resistor with Ccc and the gate (about 4.6 pF) gave 46 ns,
too slow for the wake-up. The gate resistor is 1 kohm, 12 times the
impedance at gate2.

The vdd_drv branch first had 25 res_high_po heads in parallel. Under full
drive (6.7 mA) at ss_cold that dropped within 1 mV of the 30 mV budget, so
it has 28 (3.6 ohm).
