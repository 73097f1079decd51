Chain bench run time
====================

The first chain deck stepped at 10 ps for 1.49 us, with two copies of
gersa_rf and the sequencer as kit transistors. It did not finish within
the 20 minutes that the bench allows.

Cause: each time point costs about 45 ms for the 700 or so transistors,
and a fixed 10 ps step gives 150,000 points.

Fix: the tone starts 26 ns before the measured release, the deck stops
560 ns after it, the step is left to ngspice's truncation-error control
under a 1 ns ceiling, and the KLU solver is used. The run takes about
7 minutes at tt. The same settings in the compression bench gave a
small-signal gain 0.16 dB above that of a fixed 5 ps step, and the wake
time is measured against the reference copy in the same run, so the step
error cancels there.
