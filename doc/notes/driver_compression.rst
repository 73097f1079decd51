Driver compression at ss_cold
=============================

At ss_cold the whole amplifier compressed by 1.15 dB at -3 dBm output,
against a 1 dB limit, while every other corner stayed under 0.5 dB. Nearly
all of it came from the driver. The stage-by-stage envelopes showed 0.95 dB
between gate2 and drain2 and under 0.1 dB in the input stage.

Cause: vb_cas2 was 1.08 V at ss_cold, which left the driver's
common-source device 0.24 V of VDS. Under the -3 dBm swing the cascode's
source moved from 0.14 V to 0.36 V, so the common-source device entered
triode on every current peak. Raising the driver's load resistor from
138 ohm to 250 ohm left the compression at about 1.07 dB, which ruled out
the current swing.

Fix: the stage-2 cascode bias resistor RC2 (and its boost copy RC2b) is
1.5 times RC1. vb_cas2 is then 1.22 V at ss_cold and the common-source VDS
0.36 V. The compression at ss_cold fell to 0.65 dB in the same bench.
