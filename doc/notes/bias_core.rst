Bias core mismatch and start-up device
======================================

The first core gave 13 % sigma of iref over ten samples. Most of it came
from the output, two unit fingers copying the 1x device, because a single
L = 0.15 um finger has about 7.8 % sigma of current. iref is now taken from
a copy of the Kx device on its own copy of the core resistor (16 fingers),
with K = 8, which gives 2.8 % sigma.

A pfet_01v8 of W = 0.42 um and L = 20 um stops ngspice at the ss corner
("Pclm not positive"). The start-up pull-up uses L = 8 um.

The vb_cas boost switch first sat on the PMOS source side, where it dropped
30 mV and cost 35 % of the current in near-weak inversion. It is on the
drain side, and the boost copies are W = 8 um unit instances, because one
wide instance gave less than its ratio.

The core has since moved to K = 32 (design note "Gain drift over
temperature") and then to the cascoded core with two 1x fingers and a
76-finger output copy (design note "Bias core supply rejection"), whose
iref sigma over ten samples is 4.7 %.
