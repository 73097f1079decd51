GERSA envelope model, gain sweep and one wake-up
.include model.inc

* Swept copy, held enabled
vsupply_swept vdd_swept 0 {vdd}
vin_swept in_swept 0 dc 1m
vcharge_swept charge_swept 0 0
venable_swept enable_swept 0 {vdd}
vdown_swept down_swept 0 0
nswept in_swept charge_swept enable_swept down_swept out_swept vdd_swept 0 envelope

* Woken copy, with the nominal sequence released at 20 ns
vsupply vdd 0 {vdd}
vin in 0 dc 1m
vpower_down power_down 0 pwl(0 {vdd} 20n {vdd} 21n 0)
vstage_enable stage_enable 0 pwl(0 0 144n 0 145n {vdd})
vfast_charge fast_charge 0 pwl(0 {vdd} 331n {vdd} 332n 0)
nwoken in fast_charge stage_enable power_down out vdd 0 envelope

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
dc vin_swept 0.1m 2 0.1m
let v_in = v(in_swept)
let v_out = v(out_swept)
wrdata sweep.txt v_in v_out
tran 0.1n 600n 0 0.1n
let v_out = v(out)
let i_supply = -i(vsupply)
wrdata wake.txt v_out i_supply
.endc
.end
