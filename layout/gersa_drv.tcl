# GERSA driver stage layout

set here [file dirname [file normalize [info script]]]

# Delete only this block's cells, because the other blocks share the folder
cd build/layout
foreach stale [glob -nocomplain gersa_drv.mag gersa_drv_*.mag gersa_drv.gds] {
    file delete $stale
}

source [file join $here draw.tcl]
source [file join $here stage.tcl]

# Kit devices
device gersa_drv_fet sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 120 guard 1 viagb 100}
device gersa_drv_rgate sky130_fd_pr__res_high_po_1p41 {w 1.41 l 3.2}
device gersa_drv_rload sky130_fd_pr__res_high_po_5p73 {w 5.73 l 3.6}
device gersa_drv_cout sky130_fd_pr__cap_mim_m3_1 {w 23.3 l 23.3}
device gersa_drv_cbypass sky130_fd_pr__cap_mim_m3_1 {w 25 l 25 ny 2}
device gersa_drv_cload sky130_fd_pr__cap_mim_m3_1 {w 30 l 30 ny 3}

load gersa_drv
select top cell

# Cascode: M1 below, M2 above on a shared guard ring edge
set nf 120
set cx 48.0
set cy 12.5
set width 112.5
cascode gersa_drv_fet

# Gate resistor Rg from gate2 to vb_cs2
set rgate [expr {$left - 2.6}]
place gersa_drv_rgate $rgate [expr {$cy + 2.5}]
area metal1 [expr {$left - 4.4}] [expr {$cy - 0.9}] [expr {$left + 0.1}] [expr {$cy + 0.8}]
via 1 [expr {$left - 4.35}] [expr {$cy - 0.7}] [expr {$left - 3.85}] [expr {$cy + 0.6}]
area metal2 [expr {$left - 4.4}] [expr {$cy - 0.75}] [expr {$left - 3.8}] 20.5
area metal2 0 19.5 [expr {$left - 3.8}] 20.5
area metal1 [expr {$rgate - 0.655}] [expr {$cy + 6.0}] [expr {$rgate + 0.655}] 23.0
area metal1 0 22.0 [expr {$rgate + 0.655}] 23.0

# Cascode gate to the bypass MIMs Cbyp1, Cbyp2
area metal1 [expr {$left - 1.0}] [expr {$cy2 - 0.27}] [expr {$left + 0.1}] [expr {$cy2 + 1.48}]
stack 1 3 [expr {$left - 0.95}] [expr {$cy2 - 0.22}] [expr {$left + 0.05}] [expr {$cy2 + 1.43}]
area metal3 9.0 [expr {$cy2 - 0.27}] [expr {$left + 0.1}] [expr {$cy2 + 1.48}]
via 3 9.2 [expr {$cy2 - 0.17}] 11.0 [expr {$cy2 + 1.38}]
area metal4 9.15 [expr {$cy2 - 0.22}] 11.05 27.0
place gersa_drv_cbypass 14.0 52.2
area metal3 1.0 0.3 7.0 26.4
via 2 1.3 0.6 6.7 2.0
area metal4 0 38.0 1.5 41.0

# Drain up to metal4, into Cout1 and the load resistors
via 2 [expr {$busl + 1.2}] [expr {$cy2 + 0.35}] [expr {$busr - 1.2}] [expr {$cy2 + 1.65}]
via 3 [expr {$busl + 1.2}] [expr {$cy2 + 0.35}] [expr {$busr - 1.2}] [expr {$cy2 + 1.65}]
area metal4 [expr {$busl + 1.2}] [expr {$cy2 + 0.3}] [expr {$busr - 1.2}] [expr {$cy2 + 1.7}]
place gersa_drv_cout 45.0 37.0
area metal4 36.0 [expr {$cy2 + 0.3}] 52.0 26.0
area metal4 40.0 48.0 48.0 97.8
area metal4 57.08 48.0 58.5 97.8

# Load resistors Rload1, Rload2 from drain2 to load, and the load MIMs Cload1 to Cload3
place gersa_drv_rload 64.0 30.0
place gersa_drv_rload 72.0 30.0
area metal4 61.0 [expr {$cy2 + 0.3}] 75.0 28.05
stack 1 4 61.5 26.45 66.5 27.95
stack 1 4 69.5 26.45 74.5 27.95
stack 1 4 61.5 32.05 66.5 33.55
stack 1 4 69.5 32.05 74.5 33.55
area metal4 61.45 31.0 81.0 33.6
place gersa_drv_cload 95.93 49.8
area metal3 82.0 0.3 110.0 3.1
via 2 82.3 0.6 109.7 2.0

# Ports on the cell edge
pin gate2 metal2 0 19.5 0.4 20.5
pin drain2 metal4 40.0 97.4 48.0 97.8
pin rf_out metal4 57.08 97.4 58.5 97.8
pin vb_cs2 metal1 0 22.0 0.4 23.0
pin vb_cas2 metal4 0 38.0 0.4 41.0
pin vss metal1 0 0 0.4 2.6

# Save and write before the DRC run, because loading the DRC style drops the RPM layer from a later GDS
save gersa_drv
gds write gersa_drv.gds

# Check
select top cell
drc style drc(full)
drc check
drc catchup
puts "gersa_drv DRC errors: [drc list count total]"
puts [drc listall why]
quit -noprompt
