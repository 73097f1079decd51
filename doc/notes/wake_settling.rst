Bias settling after stage_enable
================================

After a release of power_down, gersa_mirror must bring every bias to its
settled value before the sequencer raises ready. The cascode biases charge
first, with their boost branches, while the replicas charge the filter
capacitors. stage_enable then connects each filter to its RF gate
network, which takes charge from the filter, and the replica refills it
through the closed fast-charge gate. When fast_charge opens, the filter
resistor comes into the path and whatever error is left decays through
it.

Sequence
--------

The sequencer counts CHARGE_CYCLES = 1, ENABLE_CYCLES = 6 and
READY_CYCLES = 2, so ready still rises on the twelfth clock edge after the
release. The times below are from a release 1 ns after a rising edge and
from one 2 ns before a rising edge, read from an Icarus run of
rtl/gersa_seq.sv.

=====================  ====================  =====================
Event                  Release after edge    Release before edge
=====================  ====================  =====================
stage_enable rises     124.0 ns              95.8 ns
fast_charge opens      311.5 ns              283.3 ns
ready rises            374.0 ns              345.8 ns
=====================  ====================  =====================

The release just before an edge loses 28 ns before every event, but the
bias now settles during ENABLE, so the gain error at ready hardly depends
on the phase.

What sets the settling
----------------------

You should expect ss_cold to be the slow corner. There the input stage's
replica carries about 29 uA, and the transmission gates sit at about
0.83 V with a 1.62 V supply, where each half has about 0.1 V of overdrive.
When stage_enable closes, the gate network (Cin or Ccc with the RF gate,
about 2.5 pF and 5 pF) pulls the filter node down by about 250 mV, and the
replica can only slew back at its own current.

Three slow paths were found in the first circuit.

- The filter resistor of 2 kohm (2.8 kohm at ss_cold) in series with the
  filter capacitor and the gate network gave the driver's bias a time
  constant of about 75 ns after fast_charge opened.
- The boost diodes for vb_cas had their sources switched to vss. When
  fast_charge opened, those sources rose and coupled into vb_cas through
  the diodes' gate capacitance, about +10 mV, which then decayed through
  RC2 and the cascode bypass in about 100 ns. The boost switch's drop also
  left vb_cas about 9 mV high while fast_charge was closed.
- Four ENABLE cycles were too short for the replica to refill the filter
  after the charge sharing. At the opening of fast_charge the RF gates
  were still 17 mV low.

Fix
---

- Each filter keeps half its MIM units (about 1.9 pF and 3.9 pF) behind
  about 1 kohm (0.35 um by 0.8 um), which cuts the charge that the
  replica must deliver. With the gate networks counted, the filter
  corners rise from about 13 MHz and 6 MHz to about 36 MHz and 18 MHz.
  The specification sets no noise limit, and no noise analysis has been
  run.
- The stage_enable gates are twice as wide (12 fingers of 8 um NMOS and
  16 um PMOS).
- The boost diodes sit on their own node, vbb1 or vbb2, which a
  transmission gate on fast_charge joins to vb_cas. The diodes' sources
  stay on vss through RC1b or RC2b, so opening the gate leaves vb_cas
  alone. The boost enable is 16 um. RC1b and RC2b are four copies of RC1
  and RC2 in parallel, of the same width and about 1 % longer, so the
  ratio holds at every corner.
- The sequencer counts are 1, 6 and 2, so fast_charge stays closed for
  six cycles after stage_enable.

Attempts
--------

The attempts were run on the schematic netlists at ss_cold in a testbench
that is not part of the project: one gersa_rf woken by PWL copies of the
sequencer's outputs at the times above (1 ns edges behind 100 ohm),
against an enabled reference gersa_rf on its own supply and ground leads,
with a -25 dBm tone from the start, in plain ngspice with a 20 ps step.
The bias errors were read in the same circuit without a tone, against the
value 3 us after the release. Gain errors are the woken copy's envelope
against the reference's at the ready edge.

==  ================================================  ============  ==============================
#   Change                                            Error at      RF gate error when
                                                      ready (dB)    fast_charge opens (mV)
==  ================================================  ============  ==============================
0   first circuit, counts 2, 4, 3                     -0.82         -17.8 and -17.2
1   counts 2, 5, 2                                    -0.71         not run
2   half the filter MIMs, 1 kohm                      not run       -11.3 and -13.8
3   step 2, a matched switch in the nominal vb_cas    not run       -9.3 and -8.6
    branch, both gates doubled
4   step 3 and counts 1, 6, 2                         not run       -0.5 and -1.3
5   step 2, enable gates doubled, counts 1, 6, 2,     -0.13         -0.7 and -1.8
    boost diodes behind a gate
6   step 5 with the boost enable widened and RC1b,    -0.14         -1.0 and -2.1
    RC2b trimmed in length
7   step 6 with RC1b and RC2b as four copies of RC1   see below     see below
    and RC2 (final)
==  ================================================  ============  ==============================

Attempt 0 with a -45 dBm tone gave -0.77 dB, so the error was the bias and
not the carrier moving it. In attempt 4 the RF gates were settled when
fast_charge opened, but vb_cas jumped by about 12 mV at the opening and
was still 7 to 9 mV high at ready, which left the gates 1.3 mV low. In attempt 5 the
boost held vb_cas 3 mV low at ss_cold and 6 to 7 mV low at tt, which
attempt 6 trimmed. In attempt 6, vb_cas1 and vb_cas2 were within 1.6 mV
and vb_cs1 and vb_cs2 within 0.8 mV and 1.7 mV of settled when
fast_charge opened at ss_cold, but the boost, with its wide resistor
against the narrow RC2, held vb_cas2 8.6 mV low at ff_hot. With four
copies of RC in attempt 7, the boost held both vb_cas within 1.3 mV of
their settled value at tt, ss_cold, ff_hot and ff_cold, and vb_cas2 3.3 mV
low at ss_hot. These offsets come from static runs with fast_charge held
closed and open.

Attempt 6 gave these figures in the same testbench, and attempt 7 gave
-0.14 dB at ss_cold for both phases:

=========  ==========================  ==========================
Corner     Error at ready, after edge  Error at ready, before edge
=========  ==========================  ==========================
tt         -0.05 dB                    -0.05 dB
ss_hot     -0.05 dB                    -0.05 dB
ss_cold    -0.14 dB                    -0.14 dB
ff_hot     -0.03 dB                    -0.03 dB
ff_cold    -0.03 dB                    -0.03 dB
=========  ==========================  ==========================

In attempt 7 the envelope came within 1 dB of the reference 275 ns after a
release after an edge at ss_cold, and 247 ns after one before an edge.

Chain bench
-----------

The chain bench runs the whole macro, with the sequencer as kit
transistors, against the reference copy, and measures a release 1 ns
after a rising edge and one 2 ns before a rising edge in one transient.
It was run on the schematic
(``signoff sim signoff/gersa.toml chain --corner CORNER --samples 0``):

=========  =====================  ================  ==============
Corner     Error at ready (dB)    wake_ns           ready_ns
=========  =====================  ================  ==============
tt         0.062 and 0.062        202.2 and 174.0   374.5 and 346.2
ss_cold    0.150 and 0.155        277.2 and 249.0   374.9 and 346.6
=========  =====================  ================  ==============

The first figure of each pair is the release after the edge. The ss_cold
run took 18 minutes on a loaded machine. The tt run wrote its whole
record and then stopped on a too-small time step at the last time point
(1.73 us), so signoff took it as failed. Its figures above come from the
bench's own script (measure/envelope.py) run on that record.

The other corners were run with the bias core as it stood before its
supply-rejection change, in a copy of the configuration that pointed at
that netlist:

=========  =====================  ================  ==============
Corner     Error at ready (dB)    wake_ns           ready_ns
=========  =====================  ================  ==============
tt         0.061 and 0.061        201.8 and 173.2   374.5 and 346.2
ss_hot     0.059 and 0.061        224.3 and 196.2   374.8 and 346.5
ss_cold    0.172 and 0.178        284.6 and 256.8   374.9 and 346.6
ff_hot     0.039 and 0.045        174.7 and 146.6   374.3 and 346.1
ff_cold    0.052 and 0.057        188.7 and 160.1   374.3 and 346.1
=========  =====================  ================  ==============

Each of those runs took 10 to 13 minutes. During its change, one version
of the bias core took about 1 us to bring iref to its settled value, and
the chain at ss_cold then gave the gain 4.7 dB low at ready. You should
check that iref settles within about 100 ns of the release whenever the
bias core changes.
