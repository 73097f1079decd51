GERSA wake-up of the whole macro against an enabled reference copy
.include benches/blocks.inc
.include benches/leads.inc

* 32 MHz clock, rising edges centred at 0.5 ns + k 31.25 ns
vclk clk_drive 0 pulse(0 {vdd} 0 1n 1n 14.625n 31.25n)
rclk clk_drive clk 100

* Wake once to ready and sleep, then two measured releases: 1 ns after the
* rising edge at 625.5 ns, and 2 ns before the rising edge at 1250.5 ns
vpower_down power_down_drive 0 pwl(0 {vdd} 63.5n {vdd} 64.5n 0 470n 0 471n {vdd}
+ 626n {vdd} 627n 0 1106n 0 1107n {vdd} 1248n {vdd} 1249n 0)
rpower_down power_down_drive power_down 100

* -25 dBm tone throughout, the same EMF behind 50 ohm for both copies
vsource source_emf 0 sin(0 35.57m 2.44g)
rsource source_emf rf_in 50
rsource_reference source_emf rf_in_reference 50
rload rf_out 0 50
rload_reference rf_out_reference 0 50

xdut rf_in rf_out vdd vss clk power_down ready gersa

* Reference copy on its own leads, enabled throughout
vsupply_reference supply_reference 0 {vdd}
lsupply_reference supply_reference supply_lead_reference 1n
rsupply_reference supply_lead_reference vdd_reference 0.5
lground_reference vss_reference ground_lead_reference 0.1n
rground_reference ground_lead_reference 0 0.05
vreference_off reference_off_drive 0 0
rreference_power_down reference_off_drive reference_power_down 100
rreference_fast_charge reference_off_drive reference_fast_charge 100
vreference_on reference_on_drive 0 {vdd}
rreference_stage_enable reference_on_drive reference_stage_enable 100
xreference rf_in_reference rf_out_reference vdd_reference vss_reference reference_power_down
+ reference_fast_charge reference_stage_enable gersa_rf

.save v(source_emf) v(rf_out) v(rf_out_reference) v(power_down) v(ready) v(supply)
+ v(xdut.fast_charge) v(xdut.stage_enable)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The trapezoidal rule collapsed its step on the supply lead at the
* power-down after the first measured release, so Gear's rule runs with a
* 1 Tohm shunt on every node (about 1 pA a node). At 20 ps it reads a
* steady tone 0.15 dB below the converged gain, the same in both copies.
* The step also collapsed on vss at the last point of a run that ended
* between clock edges, so the run ends on a clock breakpoint and the
* absolute tolerances are 0.1 nA and 10 uV.
option klu method=gear rshunt=1e12 abstol=1e-10 vntol=1e-5

* The 20 ps ceiling holds while the carrier runs, and so also covers the
* 50 ps that the sequencer's clock needs.
tran 20p 1734.375n 0 20p
let v_source = v(source_emf)
let v_out = v(rf_out)
let v_reference = v(rf_out_reference)
let v_power_down = v(power_down)
let v_ready = v(ready)
let v_supply = v(supply)
let v_fast_charge = v(xdut.fast_charge)
let v_stage_enable = v(xdut.stage_enable)
wrdata chain.txt v_source v_out v_reference v_power_down v_ready v_supply v_fast_charge v_stage_enable
.endc
.end
