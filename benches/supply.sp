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

let half = v(power_down)[0] / 2
meas tran release when v(power_down)=$&half fall=1
meas tran ready_at when v(ready)=$&half rise=1
meas tran supply_active avg i(vsupply) from=600n to=1100n
meas tran sequencer_active avg i(vmeter_sequencer) from=600n to=1100n
meas tran stage1_active avg i(l.xrf.l1) from=600n to=1100n
meas tran stage2_active avg i(l.xrf.l2) from=600n to=1100n
meas tran supply_down avg i(vsupply) from=1600n to=2100n
let ready_ns = (ready_at - release) * 1e9
let active_ma = -supply_active * 1e3
let stage1_ma = stage1_active * 1e3
let stage2_ma = stage2_active * 1e3
let sequencer_ua = sequencer_active * 1e6
let bias_ma = active_ma - stage1_ma - stage2_ma - sequencer_ua * 1e-3
let pd_ua = -supply_down * 1e6
echo "ready_ns = $&ready_ns"
echo "active_ma = $&active_ma"
echo "stage1_ma = $&stage1_ma"
echo "stage2_ma = $&stage2_ma"
echo "bias_ma = $&bias_ma"
echo "sequencer_ua = $&sequencer_ua"
echo "pd_ua = $&pd_ua"
.endc
.end
