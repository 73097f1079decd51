GERSA output half, carrier in twelve steps of amplitude
.include corner.inc
.include leads.inc
.include enabled.inc

* Source EMF from 30 mV to 1 V in steps of 2.8 dB, 60 ns each
bsource source_emf 0 v = 30m * pow(33.333, min(floor(time / 60n), 11) / 11) * sin(2 * pi * 2.44g * time)
rsource source_emf source_port 50
cblock source_port gate2 1u
rload rf_out 0 50

xback gate2 rf_out vdd vss power_down fast_charge stage_enable gersa_back

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
option klu
tran 20p 720n 0 20p
let v_source = v(source_emf)
let v_out = v(rf_out)
wrdata drive.txt v_source v_out
.endc
.end
