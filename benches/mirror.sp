GERSA bias mirror error, both stages biased from gersa_bias
.include benches/blocks.inc
vsupply vdd 0 {vdd}

.include benches/enabled.inc

xbias vdd 0 power_down iref_bias gersa_bias
vmeter_iref iref iref_bias 0
xmirror vdd 0 iref power_down fast_charge stage_enable vb_cs1 vb_cas1 vb_cs2 vb_cas2 gersa_mirror

* stages with their drains on the supply through ammeters
rsource in_match 0 50
xlna in_match gate1 drain1 vb_cs1 vb_cas1 0 gersa_lna
vmeter_stage1 vdd drain1 0
xdrv gate2 drain2 rf_out vb_cs2 vb_cas2 0 gersa_drv
vmeter_stage2 vdd drain2 0
rload rf_out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 3u
let i_ref = i(vmeter_iref)
let i_stage1 = i(vmeter_stage1)
let i_stage2 = i(vmeter_stage2)
wrdata currents.txt i_ref i_stage1 i_stage2
.endc
.end
