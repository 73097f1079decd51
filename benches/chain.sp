GERSA wake-up of the whole macro against an enabled reference copy
.include benches/blocks.inc
.include benches/leads.inc

* 32 MHz clock, rising edges centred at 0.5 ns + k 31.25 ns
vclk clk_drive 0 pulse(0 {vdd} 0 1n 1n 14.625n 31.25n)
rclk clk_drive clk 100

* Wake once to ready, sleep 156 ns, then the measured release 1 ns after a clock edge (626.5 ns)
vpower_down power_down_drive 0 pwl(0 {vdd} 63.5n {vdd} 64.5n 0 470n 0 471n {vdd} 626n {vdd} 627n 0)
rpower_down power_down_drive power_down 100

* -25 dBm tone from 600 ns, the same EMF behind 50 ohm for both copies
vsource source_emf 0 sin(0 35.57m 2.44g 600n)
rsource source_emf rf_in 50
rsource_reference source_emf rf_in_reference 50
rload rf_out 0 50
rload_reference rf_out_reference 0 50

xdut rf_in rf_out vdd vss clk power_down ready gersa

* Reference copy, enabled throughout
vreference_off reference_off_drive 0 0
rreference_power_down reference_off_drive reference_power_down 100
rreference_fast_charge reference_off_drive reference_fast_charge 100
vreference_on reference_on_drive 0 {vdd}
rreference_stage_enable reference_on_drive reference_stage_enable 100
xreference rf_in_reference rf_out_reference vdd vss reference_power_down reference_fast_charge
+ reference_stage_enable gersa_rf

.save v(source_emf) v(rf_out) v(rf_out_reference) v(power_down) v(ready) v(supply)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
tran 1n 1190n
let v_source = v(source_emf)
let v_out = v(rf_out)
let v_reference = v(rf_out_reference)
let v_power_down = v(power_down)
let v_ready = v(ready)
let v_supply = v(supply)
wrdata chain.txt v_source v_out v_reference v_power_down v_ready v_supply
.endc
.end
