GERSA gain compression, one transient with a rising input envelope
.include spice/gersa_rf.spice
.include benches/leads.inc
.include benches/enabled.inc

* Source EMF: 10 ns at 2 mV to settle, then 40 dB up to 200 mV at 0.4 dB/ns
bsource source_emf 0 v = 2m * pow(10, min(max(time - 10n, 0), 100n) * 0.02e9) * sin(2 * pi * 2.44g * time)
rsource source_emf rf_in 50
rload rf_out 0 50

xdut rf_in rf_out vdd vss power_down fast_charge stage_enable gersa_rf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
option klu
tran 5p 112n 0 5p
let v_source = v(source_emf)
let v_out = v(rf_out)
wrdata envelope.txt v_source v_out
.endc
.end
