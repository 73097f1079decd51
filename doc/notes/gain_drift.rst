Gain drift over temperature
===========================

The first bias core (K = 8, two unit fingers on the 1x side) gave S21 of
18.46 dB at -40 C, 19.90 dB at 27 C and 20.82 dB at 85 C at tt, a change
of 2.36 dB against the 2 dB limit. Every stage's gain rose with
temperature.

Cause: gm of the core's 1x finger rose 8 % from -40 to 85 C while
res_high_po rose about 6.4 %, so gm times R rose about 15 % instead of
staying constant. The RF devices followed the core closely, so the stage
gains, gm times a res_high_po load, rose with it. The 1x side ran at
40 uA a finger and the Kx side at 5 uA a finger, in different inversion
levels, and neither is square-law at L = 0.15 um.

Fix: the 1x side is one unit finger, near the RF fingers' current
density, with K = 32 and a longer core resistor to keep iref at 83 uA.
The change is 1.66 dB in the tempco bench at tt. The 1 dB aim was missed:
an ideal iref swept against temperature showed that flat gain needs a
hot-to-cold current ratio of about 1.24, and every beta-multiplier sizing
tried (K from 4 to 64, one to four 1x fingers, the resistor length) gave
1.41 to 1.50. A branch referenced to the threshold voltage, mixed into
iref, is the next step.

The cascoded core of the design note "Bias core supply rejection" brought
the change to 0.96 dB at tt (`signoff sim signoff/gersa.toml tempco
--corner tt`, schematic), which meets the 1 dB aim. The gate of its Kx
cascode comes from a diode stack whose voltage falls with temperature, and
the drift came down when that gate moved onto the stack.
