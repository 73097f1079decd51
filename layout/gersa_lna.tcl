# GERSA input stage layout

set here [file dirname [file normalize [info script]]]

source [file join $here draw.tcl]
begin gersa_lna
source [file join $here stage.tcl]

# Kit devices
device gersa_lna_fet sky130_fd_pr__nfet_01v8 [dict merge $::stage_fet {nf 40}]
device gersa_lna_rgate sky130_fd_pr__res_high_po_0p69 {w 0.69 l 3.13}
device gersa_lna_rterm sky130_fd_pr__res_high_po_5p73 {w 5.73 l 3}
device gersa_lna_rload sky130_fd_pr__res_high_po_5p73 {w 5.73 l 3.1}
device gersa_lna_cshunt sky130_fd_pr__cap_mim_m3_1 {w 12.5 l 12.5}
device gersa_lna_cbypass sky130_fd_pr__cap_mim_m3_1 {w 25 l 25 ny 2}
device gersa_lna_cload sky130_fd_pr__cap_mim_m3_1 {w 30 l 30 ny 3}

load gersa_lna
select top cell

# Half extents of each part, from its cell
foreach part {rterm rload cshunt cload} {
    lassign [dict get $::shape(gersa_lna_$part) extent] x1 y1 x2 y2
    set half($part) $x2
    set tall($part) $y2
}

# Bottom row, left to right: R2 and C3 on in_match, then R1 on gate1 with
# the cascode (R1's head vias 0.26 by 1.5 um inside its 0.53 by 1.99 um
# contacts), with C1 and C2 above them
set xterm [expr {$::edge + $half(rterm)}]
set yterm [expr {$::above + $tall(rterm)}]
place gersa_lna_rterm $xterm $yterm
set xshunt [expr {$xterm + $half(rterm) + $::space + $half(cshunt)}]
set yshunt [expr {$::above + $tall(cshunt)}]
place gersa_lna_cshunt $xshunt $yshunt
lassign [terminal gersa_lna_cshunt $xshunt $yshunt plate] px1 py1 px2 py2
set pair [cascode gersa_lna_fet gersa_lna_rgate gersa_lna_cbypass {0.26 1.5} \
    [expr {$xshunt + $half(cshunt) + $::space}] $py2]
lassign [dict get $pair outline] ox1 oy1 ox2 oy2
lassign [dict get $pair spine] spine1 sy1 spine2 sy2

# R2 between the rail and in_match: its lower head down to the rail on
# metal1 5 um wide, its upper head up to metal4 and across to C3's plate
lassign [terminal gersa_lna_rterm $xterm $yterm bottom] bx by
area metal1 [expr {$bx - 2.5}] [expr {$::rail - 0.5}] [expr {$bx + 2.5}] $by
lassign [terminal gersa_lna_rterm $xterm $yterm top] rx ry
via 1 4 $rx $ry {*}$::wide
area metal4 [expr {$rx - 2.3}] [expr {$ry - $::pad}] [expr {$px1 + 2.0}] [expr {$ry + $::pad}]

# in_match from C3's plate down to the bottom edge, 3 um wide and 0.5 um
# inside the plate's left edge
area metal4 [expr {$px1 + 0.5}] 0 [expr {$px1 + 3.5}] [expr {$py1 + 1.0}]

# C3's bottom plate down to the rail on metal3, right of in_match (5 um
# into the plate, 1 um short of its right edge), with a via2 array 1.5 um
# high in the rail
lassign [terminal gersa_lna_cshunt $xshunt $yshunt bottomplate] qx1 qy1 qx2 qy2
set ground1 [expr {$px1 + 5.0}]
set ground2 [expr {$px2 - 1.0}]
area metal3 $ground1 1.0 $ground2 [expr {$qy1 + 0.5}]
via 2 3 [expr {($ground1 + $ground2) / 2}] 2.0 [expr {$ground2 - $ground1 - 1.0}] 1.5

# Drain: metal4 3 um wide from the drain bar right to a strap 1 um past
# the pair, and down that strap to drain1 at the bottom edge
lassign [dict get $pair drain] dx1 dy1 dx2 dy2
set down1 [expr {$ox2 + 1.0}]
set down2 [expr {$down1 + 3.0}]
area metal4 $dx1 $dy1 $down2 [expr {$dy1 + 3.0}]
area metal4 $down1 0 $down2 [expr {$dy1 + 3.0}]

# C4 to C6 1.5 um right of the drain strap (capm.11) and 1 um higher than
# the other parts, tapped by a stub 2 um into the lowest top plate, so the
# drain current stays off the plates' links
set xload [expr {$down2 + 1.5 + $half(cload)}]
set yload [expr {$::above + 1.0 + $tall(cload)}]
place gersa_lna_cload $xload $yload
lassign [terminal gersa_lna_cload $xload $yload plate] lx1 ly1 lx2 ly2
area metal4 $down2 $dy1 [expr {$lx1 + 2.0}] [expr {$dy1 + 3.0}]

# R3, R4 right of C4 to C6, lower heads down to the rail, upper heads
# (load_mid) to the bottom plate on metal3, which runs 1 um into the plate
# and 0.1 um past R4's pads
set xr3 [expr {$xload + $half(cload) + $::space + $half(rload)}]
set xr4 [expr {$xr3 + 2 * $half(rload) + $::space}]
set yr [expr {$::above + $tall(rload)}]
lassign [terminal gersa_lna_cload $xload $yload bottomplate] lb1 lb2 lb3 lb4
foreach xr [list $xr3 $xr4] {
    place gersa_lna_rload $xr $yr
    lassign [terminal gersa_lna_rload $xr $yr bottom] sx sy
    area metal1 [expr {$sx - 2.5}] [expr {$::rail - 0.5}] [expr {$sx + 2.5}] $sy
    lassign [terminal gersa_lna_rload $xr $yr top] ux uy
    via 1 3 $ux $uy {*}$::wide
}
area metal3 [expr {$lb3 - 1.0}] [expr {$uy - $::pad}] [expr {$xr4 + 2.4}] [expr {$uy + $::pad}]

# Cell outline
set width [expr {$xr4 + $half(rload) + $::edge}]
set height [expr {max($yload + $tall(cload), [dict get $pair top]) + $::edge}]

# Ground rail, bias lines and their ports
frame $pair 1 $width $height

# Signal ports on the bottom edge, 0.4 um deep
pin in_match metal4 [expr {$px1 + 0.5}] 0 [expr {$px1 + 3.5}] $::deep
pin gate1 metal3 $spine1 0 $spine2 $::deep
pin drain1 metal4 $down1 0 $down2 $::deep

finish gersa_lna
quit -noprompt
