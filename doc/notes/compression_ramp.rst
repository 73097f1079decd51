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
reaches -3 dBm. The slow part covers a gain of 12.2 to 22 dB. The step is
10 ps.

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
bench takes about four minutes at ss_cold. The slow part's lag
still reads the settled expansion a few hundredths of a dB low, which the
two slow rates above bound.
