Bias settling after stage_enable
================================

The first chain run at tt woke the macro with the envelope still 3 dB
below the enabled reference copy 500 ns after the release, so the bench
gave no wake time at all.

Cause: stage_enable connects each filter capacitor (3.9 pF and 7.9 pF) to
its RF gate network (Cin or Ccc with the gate, 2.3 pF and 4.8 pF), which
pulls the filter node down by about 0.1 V by charge sharing. The 1 kohm
fast-charge gate and the replica then had only 62 ns to put the charge
back before fast_charge opened. The remaining 40 mV on the driver's
filter node decayed through the 24 kohm filter resistor with a time
constant of about 300 ns.

Fix: the fast-charge gates are four times wider (about 300 ohm), the
filter resistors are 6 kohm (80 ns with the gate network), and the
sequencer closes stage_enable one cycle earlier (CHARGE_CYCLES = 3,
ENABLE_CYCLES = 3), so fast_charge still opens at 281 ns and ready still
rises at 312 ns. In a single gersa_rf driven by the same control timing at
tt, the envelope came within 1 dB of its final value 280 ns after the
release, against about 380 ns with the wider gates alone.
