GERSA gain over temperature at the carrier
.include benches/blocks.inc
.include benches/leads.inc
.include benches/enabled.inc

* 50 ohm ports
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

xdut rf_in rf_out vdd vss power_down fast_charge stage_enable gersa_rf

.control
set num_threads=1
let Rbase = 50

* sweep the temperature range
option temp=-40
sp lin 9 2.40g 2.48g
wrs2p cold.s2p
option temp=27
sp lin 9 2.40g 2.48g
wrs2p room.s2p
option temp=85
sp lin 9 2.40g 2.48g
wrs2p hot.s2p
.endc
.end
