Envelope model runs
===================

Three failures were met while the envelope model was brought up. None
changed a figure of the design.

Gain sweep in power-down
------------------------

The first model deck swept the input with a DC analysis on the same
instance that the wake-up transient drives from PWL sources. A DC analysis
takes each PWL source at its value at time zero, so the sweep ran in
power-down and every output was zero, and the bench stopped with no
compression point.

Fix: the deck holds a second instance enabled by static sources for the
sweep, and the woken instance keeps the PWL sequence.

Zero drive after power-down
---------------------------

The first burst train stopped with "Timestep too small" on the output
about 2.5 us after the first power-down. The bias had decayed to zero, and
the Rapp term raised the drive to a power, whose derivative OpenVAF forms
by dividing by the base.

Fix: the model raises the square of the drive over the saturation
amplitude, plus 1e-30, to the smoothness. The square keeps the power real
if the bias undershoots zero, and the floor keeps its derivative finite.
The model's tests and the model bench's figures were unchanged.

Burst trains at a 10 ns ceiling
-------------------------------

The train of 10 us bursts every 100 us had not finished after 10 CPU
minutes, while the train of 100 us bursts every 1 ms took seconds. The
per-burst measure statements each scanned the whole 10 ms record, and the
waveform written at a 10 ns ceiling ran to hundreds of megabytes.

Fix: the train deck writes one waveform, which model/bursts.py reads and
measures, and the ceiling is 100 ns. The model holds no carrier or clock
(each is an envelope or a level), and the step still follows the bias
constants through the truncation error. Both trains take about 3 s, and
the first train's figures moved by at most 0.01 dB and 0.002 nJ.

Step collapse once the bias settles
-----------------------------------

The model deck of the model bench took 53 s at tt, where the other corners
took under a second. Under the trapezoidal rule, about 430 ns after
fast_charge opened on the copy released after a clock edge, the bias node
had settled to within about 1e-10 of its target and the step fell from
0.1 ns to tens of femtoseconds, so the last 50 ns of the 800 ns run held
over 400,000 points. The same happened with the fast_charge step set to
zero. A looser abstol (1e-10), a larger chgtol (1e-12) and a tighter reltol
(1e-4) kept the collapse, while abstol=1e-15 with chgtol=1e-20, xmu=0.4 and
Gear's rule each avoided it.

Fix: the model deck and the burst trains use Gear's rule (option
method=gear), which ran the same deck in 0.3 s. Both wake-up envelopes
moved by at most 0.011 dB against the trapezoidal run.

Dip lost under the 100 ns ceiling
---------------------------------

Once the model had its fast_charge dip, the burst table gave 18.23 dB at
every ready edge, above the settled 18.14 dB, while a run of the same
train with a 1 ns ceiling gave 18.11 dB. ngspice's step control did not
follow the model's internal constants, so under the 100 ns ceiling the
dip and the closed level were stepped over.

Fix: the model bounds its own step ($bound_step) while the dip is larger
than 1e-4, to a tenth of tau_onset (at least 1 ns, at most tau_step), and
while the bias is more than 1e-4 from its target, to a tenth of the
settling constant in force. The train of 100 us bursts then gave
18.113 dB at ready against 18.113 dB with the 1 ns ceiling, and both
trains still take about 2 s.
