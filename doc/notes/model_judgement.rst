Model judged on the transistors
===============================

The envelope model is fitted and judged at each corner inside the model
bench (`model`, model/model_bench.py), from short transistor runs of gersa_rf
that the same command makes. Every parameter comes from one run, and every
judged figure from another, so no figure compares the model with the data
it was fitted to.

Runs of the model bench
-----------------------

Each corner makes these transistor runs, all with the 20 ps step while the
carrier runs. The sequencer's outputs are PWL sources through 100 ohm, with
their edge times from model/sequence.py, which reads the counts of
rtl/gersa_seq.sv.

=================  ===========================================================
Run                Contents
=================  ===========================================================
front, back        the two halves of gersa_rf cut at the driver gate, each a
                   four-port at the carrier with chip ground and supply as
                   ports
whole              S21 of the whole core on its leads
steps              the core held enabled, with the carrier in 60 ns steps: the
                   -25 dBm tone, one step near -3 dBm output (0.224 V) and
                   three into compression (0.45, 0.7 and 0.95 V)
wake_after         a wake-up with a -25 dBm tone, released 1 ns after a rising
                   clk edge, powered down again at the end
wake_before        the same, released 2 ns before a rising clk edge
=================  ===========================================================

What is fitted and what is judged
---------------------------------

======================================  ==================  ==========================
Parameter or figure                     Fitted on           Judged on
======================================  ==================  ==========================
gain_db                                 front and back,     whole (S21), and the tail
                                        joined on shared    of wake_before
                                        leads
vsat, smoothness (Rapp curve)           steps, without the  the held-out step
                                        -3 dBm step         (compression at -3 dBm)
tau, closed_level                       wake_after, before  wake_before (wake time)
                                        fast_charge opens
step, tau_onset, tau_step, tau_filter   wake_after, after   wake_before (wake time,
                                        fast_charge opens   gain error at ready)
i_stages, i_idle                        steps               not judged
i_down, tau_down                        wake_after          not judged
======================================  ==================  ==========================

The judged figures and their project rows are these:

=====================  ==========================================================  ==========
Figure                 Definition                                                  Row
=====================  ==========================================================  ==========
wake_error_ns          model's wake time against the transistors', wake_before     at most 30
ready_agreement_db     model's gain error at the ready edge against the            at most 0.3
                       transistors', wake_before
ready_error_db         model's gain at the ready edge against the transistors'     at most 1
                       settled gain, wake_before
compression_error_db   model's compression at the held-out output against the      at most 0.2
                       transistors'
gain_error_db          the larger of model against whole and model against the     at most 1
                       tail of wake_before
=====================  ==========================================================  ==========

How the wake-up is fitted
-------------------------

While fast_charge is closed, the bias rises with one constant tau towards
closed_level. The two are set so that this first-order rise passes through
the point where the woken envelope enters the 1 dB band and through its
mean level from 6 to 2 ns before fast_charge opens. At tt, ss_hot and both
fast corners the transistors' envelope sits 0.02 to 0.04 dB above its
settled gain just before the opening, so closed_level comes out slightly
above 1. At ss_cold the envelope is still rising at the opening, and the
two points give a slower tau (97.5 ns) with a closed_level of 1.135 that
the bias never reaches.

When fast_charge opens, the envelope dips and recovers. The model's dip is
step times a fall with tau_onset less a recovery with tau_step, and the rest
of the bias settles through tau_filter. These four are a least-squares fit
to the woken envelope from the opening to the power-down, with the step
chosen so that the modelled trough equals the envelope's own. The trough is
held because the wake time turns on whether it leaves the 1 dB band. Where
the envelope never falls below its level before the opening, the step is
fitted freely. tau_filter reaches 550 ns to 1 us at every corner except
ss_cold, because at those corners the envelope stays a few hundredths of a dB above
its settled gain to the end of the record.

Note that the ff_cold wake is a knife edge. The transistors' trough there
is 0.984 dB below the settled gain, 0.016 dB inside the band, so the wake
time is 173 ns. A model whose trough is a few hundredths of a dB deeper
reports a wake time just after fast_charge opens, about 285 ns. The fits
below were tried on the same ff_cold transistor runs. The second and third
were evaluated with the fit's own response (model/extract.py,
wake_response) rather than in ngspice.

==============================================  ==============  ==============
Fit                                             Model trough    wake_error_ns
                                                (dB)
==============================================  ==============  ==============
instant step, least squares (b2fedae)           -1.076          111.9
closed level added                              -1.065          111.8
closed level and a dip with an onset            -1.009          115.6
closed level, dip with onset, trough held       -0.985          0.0
(2f26ab8, in ngspice)
==============================================  ==============  ==============

Before and after
----------------

Before, the model bench of c51fb7a fitted the settling constant at the
63 % point of a run in which two cores shared one lead, had no term for
the dip when fast_charge opens, and fitted the Rapp curve to the driver half
alone. The figures below are those of the plan review, case F2, against the
chain bench's transistors.

=========  ====================  ====================  ========================
Corner     Wake, model (ns)      Wake, transistors     Compression at -3 dBm,
                                 (ns)                  model / transistors (dB)
=========  ====================  ====================  ========================
tt         234                   205                   0.006 / 0.166
ss_cold    322                   280
ff_cold    232                   319                   0.018 / 0.205
=========  ====================  ====================  ========================

After, from `signoff sim signoff/gersa.toml model --corner CORNER -j 1` at
2f26ab8 (at tt, the same bench run by `make bursts`), on the extracted
gersa_bias, gersa_mirror, gersa_lna and gersa_drv with gersa_decap still a
schematic. The model is compared with the transistor runs of the same
command, at the release 2 ns before a clk edge.

=======  ==========  ===========  ================  ================  =====  ==========
Corner   Wake,       Wake,        Gain error at     Compression at    Gain   Bench wall
         model (ns)  transistors  ready, model /    -3 dBm, model /   error  time (s)
                     (ns)         transistors (dB)  transistors (dB)  (dB)
=======  ==========  ===========  ================  ================  =====  ==========
tt       174.7       174.8        -0.032 / -0.027   0.057 / 0.111     0.101  261
ss_hot   190.4       190.4        -0.016 / -0.014   0.030 / 0.086     0.144  322
ss_cold  245.7       248.2        -0.092 / -0.090   0.000 / 0.036     0.158  272
ff_cold  173.0       173.0        -0.039 / -0.024   0.026 / 0.168     0.068  317
ff_hot   158.8       158.9        -0.025 / -0.013   0.095 / 0.138     0.047  321
=======  ==========  ===========  ================  ================  =====  ==========

Every model row is met at every corner. The largest figures against their
rows are wake_error_ns of 2.4 ns at ss_cold, ready_agreement_db of 0.015 dB
at ff_cold, ready_error_db of 0.145 dB at ss_hot and compression_error_db of
0.142 dB at ff_cold.

The wake times here are about 28 ns shorter than the chain bench's,
because they are taken at the release 2 ns before a clk edge, which enables
the stages 28.25 ns sooner after the release than the release 1 ns after an
edge that sets the chain bench's wake time.

The Rapp curve still compresses less than the transistors at -3 dBm
output, by 0.04 to 0.14 dB. The three steps that it is fitted to lie well
into compression, and the onset near -3 dBm was not fitted separately
because the row is met.

Planted faults
--------------

Each fault was applied to a copy of the project at 38096a8, built
as its entry in signoff/gersa.toml says, and the model bench was run at tt.

======================  ==========================================  ==============================
Fault                   Figures at tt                               Rows that fail
======================  ==========================================  ==============================
settling polarity       model wake 358.3 ns against the             model_wake (must fail),
                        transistors' 174.8 ns, wake_error_ns 183.5  model_ready_error,
                                                                    model_ready_agreement
filter capacitor        model gain at ready 2.036 dB under the      model_ready_error (must fail),
                        transistors' settled gain, against 4.644    model_ready_agreement,
                        dB for the transistors                      model_gain, model_wake
                                                                    (unmeasured)
======================  ==========================================  ==============================

Under the filter capacitor fault the transistors' envelope is still more
than 1 dB below its settled gain when the record ends, so the bench gives
no transistor wake time and model_wake fails unmeasured. The bench still
prints every other figure, so that model_ready_error fails on its value.

The model bench reruns at every corner for each fault that aims at one of
its rows, about 25 core-minutes a fault in CI. So only the filter
capacitor fault, the circuit fault that must move a figure of the model,
aims at it. The settling polarity fault aims at sequencer_bench, the
cheapest row that it fails, because the sequencer's bench runs the model
once with the card fitted at tt. On a copy of commit c2962b7 with the
patch applied and the model rebuilt, tb/run.sh ran in 20 s and failed 5
of 927 checks: at each of the five ready edges the model's gain is
16.70 dB against 18.16 dB settled.
