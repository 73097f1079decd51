GERSA supply current, active and then in power-down
.include benches/blocks.inc
.include benches/leads.inc

vclk clk_drive 0 pulse(0 {vdd} 0 1n 1n 14.625n 31.25n)
rclk clk_drive clk 100

* Released 1 ns after the rising edge at 31.75 ns, active to 1.1 us, then power-down to 2.1 us
vpower_down power_down_drive 0 pwl(0 {vdd} 32.25n {vdd} 33.25n 0 1100n 0 1101n {vdd})
rpower_down power_down_drive power_down 100

* No tone: both ports terminated
rsource rf_in 0 50
rload rf_out 0 50

* The macro's two parts as spice/gersa.spice joins them, with the
* sequencer's supply metered apart so that the bias current can be told
* from the rest.
xrf rf_in rf_out vdd vss power_down fast_charge stage_enable gersa_rf
vmeter_sequencer vdd vdd_sequencer 0
xseq clk power_down fast_charge stage_enable ready vdd_sequencer vss gersa_seq

.save i(vsupply) i(vmeter_sequencer) i(l.xrf.l1) i(l.xrf.l2) v(ready) v(power_down)

.control
set num_threads=1
* Gear's rule, a 1 Tohm shunt on every node and absolute tolerances of
* 0.1 nA and 10 uV keep the step from collapsing at a clock edge. The
* shunt adds about 1 pA a node to the power-down current.
option klu method=gear rshunt=1e12 abstol=1e-10 vntol=1e-5

* The step ceiling holds while the clock runs, because a 1 ns ceiling let
* a count flop miss its edge.
tran 50p 2109.375n 0 50p

* Write the waveforms for measure/supply.py. It takes the figures instead of
* meas, because a failed meas keeps its old value and ready must have risen
* before any current is judged.
set wr_singlescale
set wr_vecnames
let i_supply = i(vsupply)
let i_sequencer = i(vmeter_sequencer)
let i_stage1 = i(l.xrf.l1)
let i_stage2 = i(l.xrf.l2)
let v_ready = v(ready)
let v_power_down = v(power_down)
wrdata supply.txt i_supply i_sequencer i_stage1 i_stage2 v_ready v_power_down
.endc
.end
