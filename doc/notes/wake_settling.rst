Bias settling after stage_enable
================================

The first chain run at tt woke the macro with the envelope still 3 dB
below the enabled reference copy 500 ns after the release, so the bench
gave no wake time at all. Once that was mended, ss_cold still took about
1.5 us.

Cause, at tt: stage_enable connects each filter capacitor (3.9 pF and
7.9 pF) to its RF gate network (Cin or Ccc with the gate, 2.3 pF and
4.8 pF), which pulls the filter node down by about 0.1 V by charge
sharing. The fast-charge gate and the replica then had only 62 ns to put
the charge back before fast_charge opened, and the 40 mV left on the
driver's filter node decayed through the 24 kohm filter resistor with a
time constant of about 300 ns.

Cause, at ss_cold: both transmission gates sit at about 0.83 V with a
1.62 V supply, where neither half has more than about 0.1 V of overdrive.
The stage_enable gate (W 2 um and 4 um) measured about 74 kohm there, so
the RF gates trailed the filter nodes by 70 mV and settled over 1.5 us.
Because the RF devices run near weak inversion at -40 C, 25 mV of gate
error costs about 8 dB in each stage.

Fix: both transmission gates are 6 fingers of 8 um (NMOS) and 16 um
(PMOS), the filter resistors are 2 kohm, and the sequencer closes
stage_enable two cycles earlier (CHARGE_CYCLES = 2, ENABLE_CYCLES = 4), so
fast_charge still opens at 281 ns and ready still rises at 312 ns. In a
single gersa_rf at ss_cold, driven with the sequencer's timing, the
envelope came within 1 dB of its final value about 300 ns after the
release. The filter corner rises to about 6 MHz for the driver and 13 MHz
for the input stage, so the filters no longer remove bias noise at
offsets below those frequencies. The specification sets no noise limit,
and no noise analysis has been run.

With that timing the whole macro woke within 1 dB of the reference copy
in 224 ns at tt and 356 ns at ss_cold, but ready still rose at 312 ns, so
at ss_cold the gain at the ready edge was 2.0 dB off. READY_CYCLES is now
3, which moves ready to 375 ns at every corner.
