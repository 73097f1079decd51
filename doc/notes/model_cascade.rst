Model gain and the shared ground lead
=====================================

The first model bench simulated each half of gersa_rf as a two-port on
its own leads, cut at the driver gate, and cascaded the two. The cascade
read 17.23 dB at tt against 18.14 dB for gersa_rf in the same command,
and 16.73 dB against 17.87 dB at ss_cold, which is over the specification's
1 dB for the model's gain.

Cause: the two stages share one ground lead (0.1 nH and 0.05 ohm). The
driver's output current returns through it, and the ground bounce that
it makes appears between the input stage's gate and source, which is
positive feedback around both stages. A two-port cascade of halves with
leads of their own has no such path. With an ideal ground and supply
the cascade and gersa_rf agreed within 0.01 dB. With only the 1 nH
supply lead they differed by 0.11 dB, and with only the ground lead by
1.6 dB. A 30 pF MIM added on vdd changed neither figure by more than
0.03 dB. These runs used the extracted netlists of the tt model run in
plain ngspice with the signoff run's .spiceinit.

Fix: each half is simulated on its own as a four-port, with its chip
ground and supply as ports 3 and 4 behind ideal bias tees, and the two
are joined at the cut and to one ground lead and one supply lead
(scikit-rf's Circuit) with the values of the bench's leads. The joined
gain agreed with gersa_rf within 0.04 dB at tt, ss_cold and ff_hot.

Note that the macro's gain therefore depends on the ground impedance that
you give it. With the bench's leads, about 0.8 dB of the gain at tt comes
from the ground lead. A ground lead larger than 0.1 nH raises the gain
further and lowers the stability margin, so keep the ground connection
at least as short as the one assumed here.
