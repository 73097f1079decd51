# Sequencer synthesis to sky130_fd_sc_hd

yosys -import

set liberty $::env(LIBERTY)
set out $::env(OUT)

read_liberty -lib $liberty
read_slang rtl/gersa_seq.sv --top gersa_seq
hierarchy -check -top gersa_seq
synth -top gersa_seq -flatten

# Map registers and logic to the kit
dfflibmap -liberty $liberty -dont_use *lpflow*
opt_merge
abc -liberty $liberty -dont_use *lpflow*
opt_merge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge

tee -o $out/gersa_seq.stat stat -liberty $liberty
write_verilog -noattr -noexpr $out/gersa_seq.v
