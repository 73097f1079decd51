Chain bench and its settled reference
=====================================

The chain and chain_before benches each simulate one macro (gersa, with the
routed sequencer as kit transistors) on the bench leads, with a -25 dBm
tone (35.57 mV of EMF behind 50 ohm) and the 32 MHz clock behind 100 ohm.
The macro wakes from power-down to ready, sleeps for about 100 ns, and
wakes again. Only the re-wake is measured, so that the charge left on the
DC blocks, the bypasses and the start-up node after a short sleep is part
of the measured case (GERSA plan review, section Review of the drawn
core, case G1).

The clock's rising edges are centred at 0.5 ns + k 31.25 ns, and every
power_down edge takes 1 ns.

=======================  ===================  ===================
Event                    chain                chain_before
=======================  ===================  ===================
first release            32.75 ns             32.75 ns
power-down again         428 ns               428 ns
measured release         532.75 ns            529.75 ns
phase of the release     1 ns after an edge   2 ns before an edge
end of the transient     1109.375 ns          1109.375 ns
=======================  ===================  ===================

The release after an edge gives the latest ready and the longest wake, and
the release before an edge gives the least settling at ready. The first
wake reaches ready at about 407 ns, and the bench gives no value unless
ready has risen before the measured release. The run ends on a clock
breakpoint, because the step once collapsed at the last point of a run
that ended between clock edges.

The first wake is not measured, so it runs without the carrier, and the
tone starts 60 ns before the measured release. Until 5 ns before the tone
the step is held to 50 ps for the clock, and from then on to 20 ps for the
carrier (section Carrier only for the re-wake).

Carrier only for the re-wake
----------------------------

ngspice holds one step ceiling over a whole transient, so the deck sets
the clock's 50 ps on the tran line and lowers it to 20 ps from 5 ns before
the tone with a device of its own, benches/step_bound.va, compiled by
`make` and loaded with the envelope model. It connects to ground, carries
no current and bounds the step through $bound_step. chain.py writes the
tone's start beside the release time, and gives no figure if any step of
the record after the tone's start is longer than 20 ps.

The runs below are `signoff sim signoff/gersa.toml BENCH --corner C -j 1`
on the extracted core, the bench with the carrier throughout at commit
c2962b7 and the bench with the carrier only for the re-wake in a working
tree whose benches are those of commit 0542807, all eight started
together on the eight cores on 23 December 2026. The wall time is that of the whole command.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Carrier
     - Time points
     - gain_db
     - wake_ns
     - ready_ns
     - ready_error_db
     - settled_gap_db
     - Wall time
   * - chain
     - tt
     - throughout
     - 55,900
     - 17.562
     - 204.5
     - 374.6
     - 0.046
     - 0.577
     - 896 s
   * -
     -
     - re-wake only
     - 41,943
     - 17.562
     - 204.9
     - 374.6
     - 0.032
     - 0.577
     - 710 s
   * - chain_before
     - tt
     - throughout
     - 55,906
     - 17.561
     - 176.4
     - 346.4
     - 0.041
     - 0.579
     - 900 s
   * -
     -
     - re-wake only
     - 42,035
     - 17.561
     - 176.4
     - 346.4
     - 0.029
     - 0.579
     - 719 s
   * - chain
     - ss_cold
     - throughout
     - 55,900
     - 17.156
     - 279.9
     - 375.1
     - 0.130
     - 0.710
     - 922 s
   * -
     -
     - re-wake only
     - 41,919
     - 17.155
     - 279.9
     - 375.1
     - 0.137
     - 0.710
     - 702 s
   * - chain_before
     - ss_cold
     - throughout
     - 55,905
     - 17.155
     - 252.6
     - 346.8
     - 0.141
     - 0.710
     - 912 s
   * -
     -
     - re-wake only
     - 42,011
     - 17.155
     - 253.0
     - 346.8
     - 0.140
     - 0.710
     - 715 s

The wake times move by at most 0.41 ns, one carrier cycle, which is the
spacing of the envelope windows, and the ready errors by at most
0.014 dB. The ready times and the settled gains are the same to 0.002 ns
and 0.0001 dB. The run has 25 % fewer time points and takes 21 % less
time, because the points under the carrier need more Newton iterations
than those of the first wake.

Settled reference
-----------------

The settled gain is the woken macro's own gain (20 log10(2 Vout / Vsource)
at the carrier) over the last 100 ns of the run. That gain, averaged
over one clock period (31.25 ns) ending at each point of those 100 ns,
must stay within 0.05 dB from its highest to its lowest value, or the
bench gives no value. The average is taken because every clock edge puts
a bump of a few hundredths of a dB on the output for about 2 ns, which
no settling of the bias makes (section Clock edges in the settled
window). The bench prints the spread of the averages as tail_spread_db
and the spread of the unaveraged gain as clock_ripple_db. wake_ns is the last time after the release that the envelope
leaves the 1 dB band around the settled gain, and ready_error_db is the
gap between the gain at the ready edge and the settled gain.

A wrong settled level, such as a bias that stops short of its value,
would pass that flatness check. Each bench therefore also runs a
three-point S-parameter analysis of gersa_rf held enabled on the same
leads (model/whole.sp) and prints s21_db and settled_gap_db, the magnitude
of the settled gain less S21. A project row holds that gap to 1 dB at
every corner.

The own tail was chosen over a separate reference run for two reasons.

- Cost. With a reference copy in the same deck, a time point cost about
  twice as much wall time as one of the single-macro deck (23.5 ms
  against 12.0 to 14.0 ms in the runs below), and a separate run of
  gersa_rf at 20 ps over the same length would add about half the cost
  of the woken run (design note "Cost of a chain time point").
- Accuracy. At a 20 ps step, Gear's rule reads a steady tone about
  0.15 dB below S21. The woken envelope and its own tail share the step,
  the integration method and the tone, so that error cancels in wake_ns
  and ready_error_db. A separate run with another step history would not
  cancel it.

The gap to S21 is larger than that 0.15 dB, because the -25 dBm tone
drives the output to about -7 dBm, where the gain is already below its
small-signal value.

What the tail contains
----------------------

In the tt run of chain below, the gain over the last 100 ns spans
0.031 dB. Most of that is short bumps of up to 0.03 dB, each a few
nanoseconds long, at the clock edges. Between the edges the gain drifts
down by about 0.005 dB over the 100 ns. The dip when fast_charge opens
(about 0.5 dB, 312 ns after the release) recovers before ready.

Runs
----

Each run is `signoff sim signoff/gersa.toml BENCH --corner C -j 1` at
commit e862270 on the extracted core (gersa_bias, gersa_mirror, gersa_lna
and gersa_drv extracted, gersa_decap and the routed gersa_seq schematic).
Every run has 55,898 to 55,913 time points, about 1 % more than the
20 ps grid because the step is cut at every clock breakpoint. The wall
time is that of the whole `signoff sim` command, of which the
S-parameter run takes about 3 s. Six to nine ngspice runs in all shared
the eight cores throughout. At commit e862270 the flatness check took the
unaveraged gain, so both ff_cold runs gave no figure, and the figures
below are each run's chain.txt and whole.s2p read again by
measure/envelope.py and model/extract.py with the clock-period average.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - gain_db
     - wake_ns
     - ready_ns
     - ready_error_db
     - s21_db
     - settled_gap_db
     - tail_spread_db
     - clock_ripple_db
     - Wall time
   * - chain
     - tt
     - 17.562
     - 204.5
     - 374.6
     - 0.046
     - 18.140
     - 0.577
     - 0.005
     - 0.031
     - 672 s
   * - chain_before
     - tt
     - 17.561
     - 176.4
     - 346.4
     - 0.041
     - 18.140
     - 0.579
     - 0.005
     - 0.031
     - 710 s
   * - chain
     - ss_cold
     - 17.155
     - 279.9
     - 375.1
     - 0.130
     - 17.865
     - 0.710
     - 0.009
     - 0.036
     - 782 s
   * - chain_before
     - ss_cold
     - 17.155
     - 252.6
     - 346.8
     - 0.141
     - 17.865
     - 0.710
     - 0.003
     - 0.034
     - 765 s
   * - chain
     - ss_hot
     - 18.232
     - 221.7
     - 375.0
     - 0.021
     - 19.008
     - 0.775
     - 0.004
     - 0.034
     - 814 s
   * - chain_before
     - ss_hot
     - 18.231
     - 193.2
     - 346.8
     - 0.031
     - 19.008
     - 0.777
     - 0.004
     - 0.033
     - 763 s
   * - chain
     - ff_hot
     - 15.193
     - 188.5
     - 374.4
     - 0.018
     - 15.595
     - 0.402
     - 0.005
     - 0.047
     - 676 s
   * - chain_before
     - ff_hot
     - 15.192
     - 160.4
     - 346.2
     - 0.032
     - 15.595
     - 0.403
     - 0.004
     - 0.046
     - 713 s
   * - chain
     - ff_cold
     - 14.899
     - 318.5
     - 374.4
     - 0.035
     - 15.282
     - 0.383
     - 0.003
     - 0.052
     - 719 s
   * - chain_before
     - ff_cold
     - 14.898
     - 290.3
     - 346.2
     - 0.051
     - 15.282
     - 0.384
     - 0.002
     - 0.052
     - 684 s

The release 1 ns after an edge gives the longer wake and the later
ready, and the two phases agree on the settled gain within 0.002 dB.

Clock edges in the settled window
---------------------------------

A check on the unaveraged gain gave no figure at ff_cold, where the gain
over the last 100 ns spans 0.052 dB against 0.05 dB. The tail has settled
there: in the windows that lie more than 2 ns from every clock breakpoint
the gain spans 0.006 dB and drifts by less than 0.004 dB per 100 ns. The
spread comes from the clock edges, where the gain moves by up to about
0.035 dB for about 2 ns. The same bumps give most of the spread at the
other corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Spread, chain
     - Spread, chain_before
     - Away from clock edges, chain and chain_before
   * - tt
     - 0.031 dB
     - 0.031 dB
     - 0.007 dB
   * - ss_hot
     - 0.034 dB
     - 0.033 dB
     - 0.009 dB
   * - ss_cold
     - 0.036 dB
     - 0.034 dB
     - 0.011 to 0.014 dB
   * - ff_hot
     - 0.047 dB
     - 0.046 dB
     - 0.005 to 0.006 dB
   * - ff_cold
     - 0.052 dB
     - 0.052 dB
     - 0.006 dB

Part of each bump is the integration, because ngspice cuts its step to
2 ps at every breakpoint of the clock's pulse source. In gersa_rf held
enabled at ff_cold with the chain's options, with no sequencer, a pulse
source on a 1 kohm load and connected to nothing else raised the spread
of the last 100 ns of a 359 ns run from 0.0015 to 0.024 dB. The rest
comes with the edges themselves. With the clock written as a behavioural
source of the same shape, which sets no breakpoints, chain at ff_cold
still spanned 0.055 dB, with bumps of up to 0.035 dB at the edges, and
chain_before at ff_cold 0.054 dB. The same change at tt lowered the
settled gain of chain by 0.015 dB (17.547 dB) and raised its
ready_error_db from 0.046 to 0.074 dB. None of these runs is part of the
benches, and each ran with `ngspice -b` in a folder of its own on the
netlists of the run above at its corner. The gersa_rf runs used a deck
of their own with the chain's tone, leads and options, and the other runs
the chain deck with only the clock changed.

The check therefore judges the clock-period average, which a drift of the
bias moves and a bump at each edge does not, and it keeps the 0.05 dB and
the 100 ns. The averages span at most 0.009 dB at every corner, and the
bumps stay visible as clock_ripple_db. A tail that drifts by more than
0.05 dB in 100 ns under the same bumps still gives no figure
(tests/test_envelope.py).

Against the bench with a reference copy
---------------------------------------

The bench before this one (commit 58aef8a) woke the macro once, then
measured two re-wakes in one 1.73 us transient: a release 1 ns after a
rising edge at 626.5 ns, after a sleep of 155 ns, and one 2 ns before a
rising edge at 1248.5 ns, after a sleep of 142 ns. The settled reference
was an enabled copy of gersa_rf on its own leads in the same deck. Its
runs are `signoff sim signoff/gersa.toml chain --corner C -j 1` at commit
58aef8a on the same extracted core, started before the new runs and
sharing the machine with them for most of their length. Each took one
transient of 87,435 time points, and the table gives each release's own
figures.

.. list-table::
   :header-rows: 1

   * - Release
     - Corner
     - Figure
     - Reference copy (58aef8a)
     - Own tail (e862270)
   * - 1 ns after an edge
     - tt
     - gain_db
     - 17.563
     - 17.562
   * -
     -
     - wake_ns
     - 205.0
     - 204.5
   * -
     -
     - ready_ns
     - 374.6
     - 374.6
   * -
     -
     - ready_error_db
     - 0.062
     - 0.046
   * - 2 ns before an edge
     - tt
     - gain_db
     - 17.564
     - 17.561
   * -
     -
     - wake_ns
     - 176.9
     - 176.4
   * -
     -
     - ready_ns
     - 346.4
     - 346.4
   * -
     -
     - ready_error_db
     - 0.059
     - 0.041
   * - 1 ns after an edge
     - ss_cold
     - gain_db
     - 17.130
     - 17.155
   * -
     -
     - wake_ns
     - 280.0
     - 279.9
   * -
     -
     - ready_ns
     - 375.1
     - 375.1
   * -
     -
     - ready_error_db
     - 0.141
     - 0.130
   * - 2 ns before an edge
     - ss_cold
     - gain_db
     - 17.151
     - 17.155
   * -
     -
     - wake_ns
     - 253.5
     - 252.6
   * -
     -
     - ready_ns
     - 346.8
     - 346.8
   * -
     -
     - ready_error_db
     - 0.151
     - 0.141

The ready times agree exactly, and the wake times within 1 ns. The ready
errors read 0.01 to 0.02 dB lower against the own tail than against the
reference copy, which is within the spread of the tail itself.

The old gain after an edge at ss_cold is 0.025 dB low, because it was
read before the gain had settled. The old bench read each release's gain
over the last 100 ns before the next power-down, about 380 to 480 ns
after the release, where the woken gain at ss_cold still rose by about
0.11 dB per 100 ns. The reference copy's check allowed 0.2 dB there and
passed it. Over the same span after its own release, the new chain run at
ss_cold reads 17.131 dB, as the old one did, and it settles at 17.155 dB
over its last 100 ns, 476 to 576 ns after the release.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference copy, both releases in one run
     - Own tail, chain and chain_before
   * - tt
     - 2052 s
     - 672 s and 710 s
   * - ss_cold
     - 2055 s
     - 782 s and 765 s

The two new benches run side by side, so a corner now costs about 13
minutes of wall time where it cost about 34, and 25 to 26 core-minutes
where it cost 34.
