GERSA S-parameters, 10 MHz to 10 GHz and the 2.4 GHz band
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
sp dec 100 10meg 10g
wrs2p wide.s2p
sp lin 81 2.38g 2.50g
wrs2p band.s2p
.endc
.end
