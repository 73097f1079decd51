# GERSA input stage layout

set here [file dirname [file normalize [info script]]]

# Delete only this block's cells, because the other blocks share the folder
cd build/layout
foreach stale [glob -nocomplain gersa_lna.mag gersa_lna_*.mag gersa_lna.gds] {
    file delete $stale
}

source [file join $here draw.tcl]
source [file join $here stage.tcl]

# Kit devices
device gersa_lna_fet sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 40 guard 1 viagb 100}
device gersa_lna_rgate sky130_fd_pr__res_high_po_0p69 {w 0.69 l 3.13}
device gersa_lna_rterm sky130_fd_pr__res_high_po_5p73 {w 5.73 l 3}
device gersa_lna_rload sky130_fd_pr__res_high_po_5p73 {w 5.73 l 3.1}
device gersa_lna_cshunt sky130_fd_pr__cap_mim_m3_1 {w 13.5 l 13.5}
device gersa_lna_cbypass sky130_fd_pr__cap_mim_m3_1 {w 25 l 25 ny 2}
device gersa_lna_cload sky130_fd_pr__cap_mim_m3_1 {w 30 l 30 ny 3}

load gersa_lna
select top cell

# Cascode: M1 below, M2 above on a shared guard ring edge
set nf 40
set cx 40.0
set cy 12.5
set width 101.5
cascode gersa_lna_fet

# Input termination R2 and shunt C3 on in_match
place gersa_lna_rterm 4.5 8.5
area metal1 2.0 1.0 7.0 5.3
area metal1 0 10.2 7.3 11.8
stack 1 4 2.5 10.3 6.5 11.7
place gersa_lna_cshunt 17.5 9.6
area metal4 2.5 10.3 11.0 11.7
area metal3 10.0 0.3 25.0 2.7
via 2 10.3 0.6 24.7 2.0

# Gate resistor R1 from gate1 to vb_cs1
place gersa_lna_rgate 27.2 [expr {$cy + 2.5}]
area metal1 25.8 [expr {$cy - 0.9}] [expr {$left + 0.1}] [expr {$cy + 0.8}]
via 1 25.85 [expr {$cy - 0.7}] 26.35 [expr {$cy + 0.6}]
area metal2 25.8 [expr {$cy - 0.75}] 26.4 20.5
area metal2 0 19.5 26.4 20.5
area metal1 26.905 [expr {$cy + 6.0}] 27.495 23.0
area metal1 0 22.0 27.495 23.0

# Cascode gate to the bypass MIMs C1, C2
area metal1 28.4 [expr {$cy2 - 0.27}] [expr {$left + 0.1}] [expr {$cy2 + 1.48}]
stack 1 3 28.45 [expr {$cy2 - 0.22}] 29.45 [expr {$cy2 + 1.43}]
area metal3 19.0 [expr {$cy2 - 0.27}] 29.5 [expr {$cy2 + 1.48}]
via 3 19.2 [expr {$cy2 - 0.17}] 21.0 [expr {$cy2 + 1.38}]
area metal4 19.15 [expr {$cy2 - 0.22}] 21.05 27.0
place gersa_lna_cbypass 14.0 52.2
area metal3 10.0 16.4 17.5 26.4
area metal4 0 38.0 1.5 41.0

# Drain up to metal4 and across to the load MIMs C4 to C6
via 2 31.0 [expr {$cy2 + 0.35}] 49.0 [expr {$cy2 + 1.65}]
via 3 31.0 [expr {$cy2 + 0.35}] 49.0 [expr {$cy2 + 1.65}]
area metal4 31.0 [expr {$cy2 + 0.3}] 53.5 [expr {$cy2 + 1.7}]
place gersa_lna_cload 68.53 49.8
area metal4 58.0 95.5 78.0 97.8

# Load shunt R3, R4 from load_mid to vss
place gersa_lna_rload 89.5 8.5
place gersa_lna_rload 97.5 8.5
area metal4 83.94 10.3 99.55 11.8
stack 1 4 87.5 10.35 91.5 11.75
stack 1 4 95.5 10.35 99.5 11.75
area metal1 87.0 1.0 92.0 5.3
area metal1 95.0 1.0 100.0 5.3

# Ports on the cell edge
pin in_match metal1 0 10.2 0.4 11.8
pin gate1 metal2 0 19.5 0.4 20.5
pin drain1 metal4 58.0 97.4 78.0 97.8
pin vb_cs1 metal1 0 22.0 0.4 23.0
pin vb_cas1 metal4 0 38.0 0.4 41.0
pin vss metal1 0 0 0.4 2.6

# Save and write before the DRC run, because loading the DRC style drops the RPM layer from a later GDS
save gersa_lna
gds write gersa_lna.gds

# Check
select top cell
drc style drc(full)
drc check
drc catchup
puts "gersa_lna DRC errors: [drc list count total]"
puts [drc listall why]
quit -noprompt
