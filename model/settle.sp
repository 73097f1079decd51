GERSA bias settling, two cores woken by the nominal sequence
.include corner.inc
.include leads.inc

* Release at 20 ns, stage_enable at 124 ns after it and fast_charge open at
* 311 ns after it, as the sequencer gives them from a release 1 ns after a
* rising edge, and power-down again at 1000 ns. The second core keeps
* fast_charge open throughout.
vpower_down power_down_drive 0 pwl(0 {vdd} 20n {vdd} 21n 0 1000n 0 1001n {vdd})
rpower_down power_down_drive power_down 100
vstage_enable stage_enable_drive 0 pwl(0 0 144n 0 145n {vdd} 1000n {vdd} 1001n 0)
rstage_enable stage_enable_drive stage_enable 100
vfast_charge fast_charge_drive 0 pwl(0 {vdd} 331n {vdd} 332n 0 1000n 0 1001n {vdd})
rfast_charge fast_charge_drive fast_charge 100
vfilter_only filter_only_drive 0 0
rfilter_only filter_only_drive filter_only 100

* Each core on its own meter, both ports terminated
vmeter_charged vdd vdd_charged 0
xcharged in_charged out_charged vdd_charged vss power_down fast_charge stage_enable gersa_rf
rsource_charged in_charged 0 50
rload_charged out_charged 0 50
vmeter_filtered vdd vdd_filtered 0
xfiltered in_filtered out_filtered vdd_filtered vss power_down filter_only stage_enable gersa_rf
rsource_filtered in_filtered 0 50
rload_filtered out_filtered 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
option klu
tran 0.2n 1100n 0 0.2n
let supply_charged = i(vmeter_charged)
let stages_charged = i(l.xcharged.l1) + i(l.xcharged.l2)
let supply_filtered = i(vmeter_filtered)
let stages_filtered = i(l.xfiltered.l1) + i(l.xfiltered.l2)
let vb_cs2 = v(xcharged.vb_cs2)
wrdata settle.txt supply_charged stages_charged supply_filtered stages_filtered vb_cs2
.endc
.end
