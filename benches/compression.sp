GERSA gain compression, one transient with a rising input envelope
.include benches/blocks.inc
.include benches/leads.inc
.include benches/enabled.inc

* Source EMF: 40 ns at 2 mV, up to 12 mV in 20 ns (about 10 dB below the
* target), to 35 mV at 0.046 dB/ns, then to 110 mV at 0.0052 dB/ns. Every
* corner's target lies in the slowest part, which moves 0.3 dB in the 60 ns
* that the driver's bias takes to follow the carrier at ss_cold.
bsource source_emf 0 v = 2m * pow(10, (min(max(time - 40n, 0), 20n) * 0.77815e9
+ + min(max(time - 60n, 0), 200n) * 0.046489e9
+ + min(max(time - 260n, 0), 1900n) * 0.0052350e9) / 20) * sin(2 * pi * 2.44g * time)
rsource source_emf rf_in 50
rload rf_out 0 50

xdut rf_in rf_out vdd vss power_down fast_charge stage_enable gersa_rf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
option klu

* Stop once the output peak is 0.1 dB past the 0.224 V target, about 20 ns
* later on the slow ramp, so that the window that reaches the target is in
* the record. A corner that never gets there runs to the end and gives no
* figure.
stop when v(rf_out) > 0.2300
tran 20p 2160n 0 20p
let v_source = v(source_emf)
let v_out = v(rf_out)
wrdata envelope.txt v_source v_out

* voltages across the RF devices, drains above vdd included
let input_cascode_ds = v(xdut.drain1) - v(xdut.xlna.cas_src)
let input_cascode_dg = v(xdut.drain1) - v(xdut.vb_cas1)
let input_source_ds = v(xdut.xlna.cas_src)
let input_source_dg = v(xdut.xlna.cas_src) - v(xdut.gate1)
let driver_cascode_ds = v(xdut.drain2) - v(xdut.xdrv.mid)
let driver_cascode_dg = v(xdut.drain2) - v(xdut.vb_cas2)
let driver_source_ds = v(xdut.xdrv.mid)
let driver_source_dg = v(xdut.xdrv.mid) - v(xdut.gate2)
wrdata stress.txt input_cascode_ds input_cascode_dg input_source_ds input_source_dg driver_cascode_ds driver_cascode_dg driver_source_ds driver_source_dg
.endc
.end
