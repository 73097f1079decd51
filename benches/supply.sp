GERSA supply current, active and then in power-down
.include benches/blocks.inc
.include benches/leads.inc

vclk clk_drive 0 pulse(0 {vdd} 0 1n 1n 14.625n 31.25n)
rclk clk_drive clk 100

* Held in power-down, released 1 ns after a clock edge, active to 1.6 us, then power-down to 2.6 us
vpower_down power_down_drive 0 pwl(0 {vdd} 125.5n {vdd} 126.5n 0 1600n 0 1601n {vdd})
rpower_down power_down_drive power_down 100

* No tone: both ports terminated
rsource rf_in 0 50
rload rf_out 0 50

xdut rf_in rf_out vdd vss clk power_down ready gersa

.save i(vsupply) v(ready)

.control
set num_threads=1
option klu
tran 1n 2600n
meas tran supply_active avg i(vsupply) from=1100n to=1600n
meas tran supply_down avg i(vsupply) from=2100n to=2600n
meas tran ready_high find v(ready) at=1590n
let active_ma = -supply_active * 1e3
let pd_ua = -supply_down * 1e6
echo "active_ma = $&active_ma"
echo "pd_ua = $&pd_ua"
.endc
.end
