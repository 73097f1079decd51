Input stage gain and gate settling
==================================

The first sizing of gersa_lna, with a 300 ohm input termination and a
186 ohm load, gave 16.5 dB from the source to drain1, which put the whole
chain well above its 16 dB aim. The termination was lowered to 243 ohm
(loaded Q of the L-section 2.1) and the load to 124 ohm, for 12.8 dB.

A 3 kohm gate resistor left the gate 3 mV from its final value 75 ns after
stage_enable at ss_cold, because the resistor and the mirror switch charge
Cin (2 pF) and the gate. A 2 kohm resistor brings that to 59 ns, with no
visible effect on the match.
