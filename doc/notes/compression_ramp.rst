Compression ramp rate
=====================

The first compression bench ramped the source 40 dB in 100 ns and read
0.38 dB of compression at ss_cold. Under a steady -3 dBm output, however,
the gain at ss_cold sits above the small-signal gain, so the figure had the
wrong sign as well as the wrong size.

Cause: the driver's common-source bias (vb_cs2) rises by about 6 mV under
the carrier, with a time constant of about 60 ns at ss_cold, through the
mirror's filter and the gate resistor. A 100 ns ramp reads the gain while
that bias is still moving.

Fix: the envelope rises fast to about 10 dB below the target, then at
0.046 dB/ns to 35 mV of EMF, and from there to 110 mV at 0.0052 dB/ns, so
that the bias lags the envelope by about 0.3 dB of drive wherever a corner
reaches -3 dBm. The slow part covers a gain of 12.2 to 22 dB.

The runs below were made at ss_cold on 21 December 2026 on the schematic
netlists, each with `signoff sim` of a configuration that points the
compression bench at the deck named. The first three were run together on
the same netlists. The last was run a few minutes later, while the mirror
was being changed, so its small-signal gain differs. The fast ramp reads a
gain drop where the settled gain rises, and halving the slow rate moves
the figure by 0.04 dB.

.. list-table::
   :header-rows: 1

   * - Deck
     - Small-signal gain
     - Gain at -3 dBm out
     - compression_db
   * - 40 dB in 100 ns, 5 ps step
     - 16.48 dB
     - 16.20 dB
     - 0.28
   * - 0.0103 dB/ns from 10 dB below the target
     - 16.69 dB
     - 17.26 dB
     - 0.57
   * - 0.0051 dB/ns from 10 dB below the target
     - 16.70 dB
     - 17.32 dB
     - 0.62
   * - 0.0052 dB/ns near the target, up to 75 mV
     - 16.77 dB
     - 17.40 dB
     - 0.63

The slow part first ended at 75 mV of EMF, which left the target out of
reach where the gain fell below 15.5 dB, so it now runs to 110 mV. The
slow part's lag still reads the settled expansion a few hundredths of a dB
low, which the two slow rates above bound.

Step and stop
-------------

The transient steps at 20 ps and stops once rf_out exceeds 0.2300 V, which
is 0.23 dB above the 0.224 V target (`stop when` ahead of the `tran` card).
At every corner the target lies on the slow part of the ramp, where 0.1 dB
of output takes about 20 ns, so the window that first reaches the target
and the stress maxima up to it are inside the record. A corner whose
output never reaches the stop level runs to 2.16 us and gives no figure.
The output peak can pass the stop level a little before the fundamental
reaches 0.224 V if the harmonics add to it, and such a run gives no figure
rather than a wrong one. With every block drawn this happened at ff_cold:
the stop was then 0.2266 V (0.1 dB above the target), and the peak passed
it while the fundamental was at 0.2234 V (`.ci/run` at 6b3afee), so the
stop was raised to 0.2300 V. The ramp rises 0.23 dB in about 45 ns at its
slow end, so the run grows by at most that.

Before, the bench stepped at 10 ps to the end of the ramp at 2.16 us,
about twice as far as the target at tt. On the extracted core
each compression run of the `.ci/run` of commit 8a0d67e took about 27
minutes.

The runs below are `signoff sim signoff/gersa.toml compression --corner C
-j 1` at commit 215a182 on the extracted core (the four drawn blocks
extracted, gersa_decap schematic). The 10 ps run is the deck that the tt
run wrote, with only its `tran` card changed to `tran 10p 2160n 0 10p`,
run with `ngspice -b` in a folder of its own and measured with
measure/envelope.py. Each ran while six to nine ngspice runs in all
shared the eight cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step
     - Stopped at
     - Time points
     - Small-signal gain
     - Gain at -3 dBm out
     - compression_db
     - Wall time
   * - tt
     - 20 ps
     - 1114.1 ns
     - 55,712
     - 18.091 dB
     - 17.927 dB
     - 0.1648
     - 261 s
   * - tt
     - 10 ps
     - 1115.3 ns
     - 111,539
     - 18.094 dB
     - 17.928 dB
     - 0.1652
     - 524 s
   * - ss_cold
     - 20 ps
     - 1159.2 ns
     - 57,967
     - 17.767 dB
     - 17.730 dB
     - 0.0373
     - 336 s
   * - ff_hot
     - 20 ps
     - 1584.6 ns
     - 79,236
     - 15.579 dB
     - 15.414 dB
     - 0.1658
     - 386 s
   * - ff_cold
     - 20 ps
     - 1638.7 ns
     - 81,941
     - 15.266 dB
     - 15.062 dB
     - 0.2040
     - 423 s

Halving the step moves compression_db by 0.0004 dB and both gains by less
than 0.003 dB at tt, and doubles the run time, so the bench keeps 20 ps.
The figures at tt and ff_cold agree with the 0.1663 and 0.2048 dB of the
last sign-off run (commit 3891f75, 10 ps to the end of the ramp) within
0.002 dB. The fast corners, with about 2.5 dB less gain, reach the target
about 500 ns later on the ramp than tt and ss_cold.
