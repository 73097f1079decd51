GERSA input half, four-port S-parameters at the carrier
.include corner.inc
.include enabled.inc

* 50 ohm ports, the second on the driver gate node
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 gate2 0 dc 0 ac 1 portnum 2 z0 50

* Chip ground and supply as ports 3 and 4, each fed its DC through an
* ideal bias tee, so that the shared leads can be joined to both halves
* afterwards
lfeed_ground vss 0 1
cblock_ground vss ground_port 1
vport3 ground_port 0 dc 0 ac 1 portnum 3 z0 50
vsupply supply_feed 0 {vdd}
lfeed_supply supply_feed vdd 1
cblock_supply vdd supply_port 1
vport4 supply_port 0 dc 0 ac 1 portnum 4 z0 50

xfront rf_in gate2 vdd vss power_down fast_charge stage_enable gersa_front

.control
set num_threads=1
let Rbase = 50
set wr_singlescale
set wr_vecnames
option numdgt=9
sp lin 3 2.43g 2.45g
wrdata front.txt real(S_1_1) imag(S_1_1) real(S_1_2) imag(S_1_2) real(S_1_3) imag(S_1_3) real(S_1_4) imag(S_1_4) real(S_2_1) imag(S_2_1) real(S_2_2) imag(S_2_2) real(S_2_3) imag(S_2_3) real(S_2_4) imag(S_2_4) real(S_3_1) imag(S_3_1) real(S_3_2) imag(S_3_2) real(S_3_3) imag(S_3_3) real(S_3_4) imag(S_3_4) real(S_4_1) imag(S_4_1) real(S_4_2) imag(S_4_2) real(S_4_3) imag(S_4_3) real(S_4_4) imag(S_4_4)
.endc
.end
