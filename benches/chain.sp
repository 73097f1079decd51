GERSA wake, short sleep and re-wake of the whole macro
.include corner.inc
.include leads.inc
.include release.inc

* 32 MHz clock, rising edges centred at 0.5 ns + k 31.25 ns
vclk clk_drive 0 pulse(0 {vdd} 0 1n 1n 14.625n 31.25n)
rclk clk_drive clk 100

* Wake 1 ns after the edge at 31.75 ns and reach ready, sleep from 428 ns,
* then the measured re-wake at rewake (release.inc)
vpower_down power_down_drive 0 pwl(0 {vdd} 32.25n {vdd} 33.25n 0 427.5n 0 428.5n {vdd}
+ {rewake-0.5e-9} {vdd} {rewake+0.5e-9} 0)
rpower_down power_down_drive power_down 100

* -25 dBm tone from carrier_on (release.inc), shortly before the re-wake,
* since the first wake is not measured
vsource source_emf 0 sin(0 35.57m 2.44g {carrier_on})
rsource source_emf rf_in 50
rload rf_out 0 50

xdut rf_in rf_out vdd vss clk power_down ready gersa

* Step at 20 ps from 5 ns before the tone, at 50 ps for the clock before it
.model carrier_step step_bound fine_step=20p coarse_step=50p
nstep 0 carrier_step fine_from={carrier_on - 5n}

.save v(source_emf) v(rf_out) v(power_down) v(ready) v(supply)
+ v(xdut.fast_charge) v(xdut.stage_enable)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The trapezoidal rule collapsed its step on the supply lead at a
* power-down, so Gear's rule runs with a 1 Tohm shunt on every node (about
* 1 pA a node). At 20 ps it reads a steady tone 0.15 dB below S21, which
* the settled reference from the same run cancels. The step also collapsed
* on vss at the last point of a run that ended between clock edges, so the
* run ends on a clock breakpoint and the absolute tolerances are 0.1 nA and
* 10 uV.
option klu method=gear rshunt=1e12 abstol=1e-10 vntol=1e-5

tran 20p 1109.375n 0 50p
let v_source = v(source_emf)
let v_out = v(rf_out)
let v_power_down = v(power_down)
let v_ready = v(ready)
let v_supply = v(supply)
let v_fast_charge = v(xdut.fast_charge)
let v_stage_enable = v(xdut.stage_enable)
wrdata chain.txt v_source v_out v_power_down v_ready v_supply v_fast_charge v_stage_enable
.endc
.end
