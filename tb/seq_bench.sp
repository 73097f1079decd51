GERSA sequencer bench, RTL through d_cosim with the envelope model

* Envelope model as the model bench fitted it at tt on the extracted blocks at e91bc2e
.model envmodel gersa_envelope gain_db=18.16 vsat=1.120 smoothness=1.27 tau=37.1n tau_filter=800n tau_down=2.7n
+ closed_level=1.011 step=0.0788 tau_step=27.1n tau_onset=1.79n i_stages=7.60m i_idle=0.45m i_down=2.7n

* Drive the supply and the input envelope, and the clock and power_down from tb/seq_stimulus.py
vdd vdd 0 1.8
vin in 0 10m
.include stimulus.inc

* Bridge the sequencer, each vector listed top bit first
abits [power_down clk] [power_down_bit clk_bit] tobits
.model tobits adc_bridge in_low=0.9 in_high=0.9
asequencer [power_down_bit clk_bit] [ready_bit stage_enable_bit fast_charge_bit] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["gersa_seq_cosim.vvp"]
alevels [ready_bit stage_enable_bit fast_charge_bit] [ready stage_enable fast_charge] tolevels
.model tolevels dac_bridge out_low=0 out_high=1.8 t_rise=1n t_fall=1n

* Feed the sequencer's outputs to the amplifier's envelope
n1 in fast_charge stage_enable power_down out vdd 0 envmodel

.control
set num_threads=1
set norefvalue
* Load the model named by the run script. Under signoff it is loaded twice,
* which ngspice accepts without a word.
pre_osdi $envelope_osdi

* Hold the step to 50 ps while the clock runs, as in the design note "Sequencer time step"
save clk power_down fast_charge stage_enable ready in out
tran 50p 8.5u 0 50p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata seq_bench.txt clk power_down fast_charge stage_enable ready in out
.endc
.end
