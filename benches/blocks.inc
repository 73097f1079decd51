* GERSA blocks as subcircuits
.include build/xschem/gersa_bias.spice
.include build/xschem/gersa_mirror.spice
.include build/xschem/gersa_lna.spice
.include build/xschem/gersa_drv.spice
.include build/xschem/gersa_decap.spice
.include build/seq/gersa_seq.spice
.include spice/gersa_rf.spice
.include spice/gersa.spice
