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
device gersa_lna_fet sky130_fd_pr__nfet_01v8 [dict merge $::stage_fet {nf 40}]
device gersa_lna_rgate sky130_fd_pr__res_high_po_0p69 {w 0.69 l 3.13}
device gersa_lna_rterm sky130_fd_pr__res_high_po_5p73 {w 5.73 l 3}
device gersa_lna_rload sky130_fd_pr__res_high_po_5p73 {w 5.73 l 3.1}
device gersa_lna_cshunt sky130_fd_pr__cap_mim_m3_1 {w 13.5 l 13.5}
device gersa_lna_cbypass sky130_fd_pr__cap_mim_m3_1 {w 25 l 25 ny 2}
device gersa_lna_cload sky130_fd_pr__cap_mim_m3_1 {w 30 l 30 ny 3}

load gersa_lna
select top cell

# Half extents of each part, from its cell
foreach part {fet rgate rterm rload cshunt cbypass cload} {
    lassign [dict get $::shape(gersa_lna_$part) extent] x1 y1 x2 y2
    set half($part) $x2
    set tall($part) $y2
}

# Ground rail along the bottom edge, 4 um on metal1 and metal2 (see the
# current table in the design note); parts keep 1 um from the cell edges
# and 0.6 um above the rail
set rail 4.0
set edge 1.0
set above [expr {$rail + 0.6}]

# Bottom row, left to right: R2 and C3 on in_match, R1 on gate1, the cascode
set xterm [expr {$edge + $half(rterm)}]
set yterm [expr {$above + $tall(rterm)}]
place gersa_lna_rterm $xterm $yterm
set xshunt [expr {$xterm + $half(rterm) + 1.0 + $half(cshunt)}]
set yshunt [expr {$above + $tall(cshunt)}]
place gersa_lna_cshunt $xshunt $yshunt
set xgate [expr {$xshunt + $half(cshunt) + 1.0 + $half(rgate)}]
set ygate [expr {$above + $tall(rgate)}]
place gersa_lna_rgate $xgate $ygate

# gate1 spine on metal3, 2 um wide, 0.6 um right of R1, from the bottom
# edge to R1's lower head; M1's gate bus overlaps its right 0.5 um
set spine1 [expr {$xgate + $half(rgate) + 0.6}]
set spine2 [expr {$spine1 + 2.0}]
set left [dict get $::shape(gersa_lna_fet) strips]
set xfet [expr {$spine2 - 0.45 - [lindex $left 0 0] + 1.815}]
set pair [cascode gersa_lna_fet $xfet $rail]
lassign [dict get $pair gate] gx1 gy1 gx2 gy2
lassign [dict get $pair outline] ox1 oy1 ox2 oy2
lassign [terminal gersa_lna_rgate $xgate $ygate bottom] hx hy
area metal3 $spine1 0 $spine2 [expr {$hy + 0.75}]
via 1 3 $hx $hy 0.26 1.5
area metal3 [expr {$hx - 0.2}] [expr {$hy - 0.75}] $spine2 [expr {$hy + 0.75}]

# R1's other head (vb_cs1) up to the top edge on metal2, 1 um wide
lassign [terminal gersa_lna_rgate $xgate $ygate top] tx ty
via 1 2 $tx $ty 0.26 1.5

# R2 between the rail and in_match, C3 from in_match to the rail
lassign [terminal gersa_lna_rterm $xterm $yterm bottom] bx by
area metal1 [expr {$bx - 2.5}] [expr {$rail - 0.5}] [expr {$bx + 2.5}] $by
lassign [terminal gersa_lna_rterm $xterm $yterm top] rx ry
via 1 4 $rx $ry 4.5 1.5
lassign [terminal gersa_lna_cshunt $xshunt $yshunt plate] px1 py1 px2 py2
area metal4 [expr {$rx - 2.3}] [expr {$ry - 0.8}] [expr {$px1 + 2.0}] [expr {$ry + 0.8}]
area metal4 [expr {$px1 + 0.5}] 0 [expr {$px1 + 3.5}] [expr {$py1 + 1.0}]
lassign [terminal gersa_lna_cshunt $xshunt $yshunt bottomplate] qx1 qy1 qx2 qy2
area metal3 [expr {$px1 + 5.0}] [expr {$rail - 3.0}] [expr {$px2 - 1.0}] [expr {$qy1 + 0.5}]
via 2 3 [expr {($px1 + $px2) / 2 + 2.0}] [expr {$rail - 2.0}] [expr {$px2 - $px1 - 7.0}] 1.5

# C1, C2 above the bottom row: a metal4 strap 1 um wide from the left end of M2's
# gate bus (vb_cas1), 0.5 um clear of the drain's metal4, enters the top
# plate at least 2.5 um inside its right edge, clear of the bottom plate's
# own metal4 strip
lassign [dict get $pair cascode] cx1 cy1 cx2 cy2
set strap [expr {$cx1 + 0.55}]
via 3 4 $strap [expr {($cy1 + $cy2) / 2}] 0.6 0.6
lassign [dict get $::shape(gersa_lna_cbypass) plate] bpx1 bpy1 bpx2 bpy2
set xbypass [expr {max($edge + $half(cbypass), $strap + 3.0 - $bpx2)}]
set ybypass [expr {max($py2, $ty, $oy2) + 2.0 + $tall(cbypass)}]
place gersa_lna_cbypass $xbypass $ybypass
lassign [terminal gersa_lna_cbypass $xbypass $ybypass plate] bx1 by1 bx2 by2
area metal4 [expr {$strap - 0.5}] $cy1 [expr {$strap + 0.5}] [expr {$by1 + 1.0}]

# C1, C2 bottom plate down the left edge on metal3 to the rail
lassign [terminal gersa_lna_cbypass $xbypass $ybypass bottomplate] bb1 bb2 bb3 bb4
area metal3 $bb1 [expr {$rail - 3.0}] [expr {$bb1 + 2.0}] [expr {$bb2 + 0.5}]
via 2 3 [expr {$bb1 + 1.0}] [expr {$rail - 2.0}] 1.4 1.5

# Drain: metal4 3 um wide from the drain bar right to a strap 1 um past
# the pair, and down that strap to drain1 at the bottom edge
lassign [dict get $pair drain] dx1 dy1 dx2 dy2
set down1 [expr {$ox2 + 1.0}]
set down2 [expr {$down1 + 3.0}]
area metal4 $dx1 $dy1 $down2 [expr {$dy1 + 3.0}]
area metal4 $down1 0 $down2 [expr {$dy1 + 3.0}]

# C4 to C6 1.5 um right of the drain strap, tapped by a stub into the
# lowest top plate, so the drain current stays off the plates' links
lassign [dict get $::shape(gersa_lna_cload) plate] lpx1 lpy1 lpx2 lpy2
set xload [expr {$down2 + 1.5 + $half(cload)}]
set yload [expr {$above + 1.0 + $tall(cload)}]
place gersa_lna_cload $xload $yload
lassign [terminal gersa_lna_cload $xload $yload plate] lx1 ly1 lx2 ly2
area metal4 $down2 $dy1 [expr {$lx1 + 2.0}] [expr {$dy1 + 3.0}]

# R3, R4 right of C4 to C6, lower heads on the rail, upper heads (load_mid)
# to the bottom plate on metal3
set xr3 [expr {$xload + $half(cload) + 1.0 + $half(rload)}]
set xr4 [expr {$xr3 + 2 * $half(rload) + 1.0}]
set yr [expr {$above + $tall(rload)}]
lassign [terminal gersa_lna_cload $xload $yload bottomplate] lb1 lb2 lb3 lb4
foreach xr [list $xr3 $xr4] {
    place gersa_lna_rload $xr $yr
    lassign [terminal gersa_lna_rload $xr $yr bottom] sx sy
    area metal1 [expr {$sx - 2.5}] [expr {$rail - 0.5}] [expr {$sx + 2.5}] $sy
    lassign [terminal gersa_lna_rload $xr $yr top] ux uy
    via 1 3 $ux $uy 4.5 1.5
}
area metal3 [expr {$lb3 - 1.0}] [expr {$uy - 0.8}] [expr {$xr4 + 2.4}] [expr {$uy + 0.8}]

# Cell outline
set width [expr {$xr4 + $half(rload) + $edge}]
set height [expr {max($yload + $tall(cload), $ybypass + $tall(cbypass)) + $edge}]

# Ground rail with a via1 array, 0.6 um inside its edges
area metal1 0 0 $width $rail
area metal2 0 0 $width $rail
via 1 2 [expr {$width / 2}] [expr {$rail / 2}] [expr {$width - 1.2}] [expr {$rail - 1.2}]

# vb_cs1 and vb_cas1 up to the top edge
area metal2 [expr {$tx - 0.5}] $ty [expr {$tx + 0.5}] $height
lassign [terminal gersa_lna_cbypass $xbypass $ybypass plate] bx1 by1 bx2 by2
area metal4 [expr {$bx1 + 1.0}] $by2 [expr {$bx1 + 3.0}] $height

# Ports: signal and ground on the bottom edge (the decoupling block), bias
# on the top edge (the mirror)
pin in_match metal4 [expr {$px1 + 0.5}] 0 [expr {$px1 + 3.5}] 0.4
pin gate1 metal3 $spine1 0 $spine2 0.4
pin drain1 metal4 $down1 0 $down2 0.4
pin vss metal2 0 0 $width 0.4
pin vb_cs1 metal2 [expr {$tx - 0.5}] [expr {$height - 0.4}] [expr {$tx + 0.5}] $height
pin vb_cas1 metal4 [expr {$bx1 + 1.0}] [expr {$height - 0.4}] [expr {$bx1 + 3.0}] $height

finish gersa_lna
quit -noprompt
