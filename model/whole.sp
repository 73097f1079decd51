GERSA RF core, S-parameters at the carrier
.include corner.inc
.include leads.inc
.include enabled.inc

vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

xdut rf_in rf_out vdd vss power_down fast_charge stage_enable gersa_rf

.control
set num_threads=1
let Rbase = 50
sp lin 3 2.43g 2.45g
wrs2p whole.s2p
.endc
.end
