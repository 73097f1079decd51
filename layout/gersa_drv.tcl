# GERSA driver stage layout

set here [file dirname [file normalize [info script]]]

source [file join $here draw.tcl]
begin gersa_drv
source [file join $here stage.tcl]

# Kit devices
device gersa_drv_fet sky130_fd_pr__nfet_01v8 [dict merge $::stage_fet {nf 120}]
device gersa_drv_rgate sky130_fd_pr__res_high_po_1p41 {w 1.41 l 3.2}
device gersa_drv_rload sky130_fd_pr__res_high_po_5p73 {w 5.73 l 3.6}
device gersa_drv_cout sky130_fd_pr__cap_mim_m3_1 {w 23.3 l 23.3}
device gersa_drv_cbypass sky130_fd_pr__cap_mim_m3_1 {w 25 l 25 ny 2}
device gersa_drv_cload sky130_fd_pr__cap_mim_m3_1 {w 30 l 30 ny 3}

load gersa_drv
select top cell

# Half extents of each part, from its cell
foreach part {rload cout cload} {
    lassign [dict get $::shape(gersa_drv_$part) extent] x1 y1 x2 y2
    set half($part) $x2
    set tall($part) $y2
}

# Rg 2.6 um in from the left edge, past the bypass MIMs' ground strap
# (2 um wide, 0.6 um clear), with the cascode right of it (Rg's head vias
# 0.6 by 1.5 um inside its 1.25 by 1.99 um contacts), and Cbyp1, Cbyp2
# above them
set pair [cascode gersa_drv_fet gersa_drv_rgate gersa_drv_cbypass {0.6 1.5} \
    [expr {$::edge + 2.6}] 0]
lassign [dict get $pair outline] ox1 oy1 ox2 oy2
lassign [dict get $pair spine] spine1 sy1 spine2 sy2

# Drain: metal4 3 um wide from the drain bar right to a trunk 1 um past
# the pair, which runs from drain2 at the bottom edge up into Cout
lassign [dict get $pair drain] dx1 dy1 dx2 dy2
set down1 [expr {$ox2 + 1.0}]
set down2 [expr {$down1 + 3.0}]
area metal4 $dx1 $dy1 $down2 [expr {$dy1 + 3.0}]

# Rload1, Rload2 right of the trunk, lower heads (drain2) on a metal4 stub
# from the trunk, upper heads (load) on metal4 to the top plates of Cload1
# to Cload3; both stubs run 0.1 um past Rload2's pads
set xr1 [expr {$down2 + $::space + $half(rload)}]
set xr2 [expr {$xr1 + 2 * $half(rload) + $::space}]
set yr [expr {$::above + $tall(rload)}]
foreach xr [list $xr1 $xr2] {
    place gersa_drv_rload $xr $yr
    lassign [terminal gersa_drv_rload $xr $yr bottom] sx sy
    via 1 4 $sx $sy {*}$::wide
    lassign [terminal gersa_drv_rload $xr $yr top] ux uy
    via 1 4 $ux $uy {*}$::wide
}
area metal4 $down2 [expr {$sy - $::pad}] [expr {$xr2 + 2.4}] [expr {$sy + $::pad}]

# Cout 1.5 um above the load resistors and the pair (capm.11), its top
# plate's left edge 0.5 um left of the trunk, which runs 2 um into it
lassign [dict get $::shape(gersa_drv_cout) plate] opx1 opy1 opx2 opy2
set xcout [expr {$down1 - 0.5 - $opx1}]
set ycout [expr {max($yr + $tall(rload), $oy2) + 1.5 + $tall(cout)}]
place gersa_drv_cout $xcout $ycout
lassign [terminal gersa_drv_cout $xcout $ycout plate] cpx1 cpy1 cpx2 cpy2
area metal4 $down1 0 $down2 [expr {$cpy1 + 2.0}]

# Cout's bottom plate (rf_out) down to the bottom edge on metal3 3 um wide,
# at the plate's right edge, right of Rload2
lassign [terminal gersa_drv_cout $xcout $ycout bottomplate] ob1 ob2 ob3 ob4
set out1 [expr {$ob3 - 3.0}]
set out2 $ob3
area metal3 $out1 0 $out2 [expr {$ob2 + 0.5}]

# Cload1 to Cload3 at the right, 1.5 um clear of Cout and Rload2 (capm.11)
# and 1 um higher than the other parts, fed through a stub 2 um into the
# lowest top plate
set xload [expr {max($ob3, $xr2 + $half(rload)) + 1.5 + $half(cload)}]
set yload [expr {$::above + 1.0 + $tall(cload)}]
place gersa_drv_cload $xload $yload
lassign [terminal gersa_drv_cload $xload $yload plate] lx1 ly1 lx2 ly2
area metal4 [expr {$xr1 - 2.3}] [expr {$uy - $::pad}] [expr {$lx1 + 2.0}] [expr {$uy + $::pad}]

# Cload bottom plate down to the rail on metal3, 4 um in from either edge
# of the plate, with a via2 array 1.5 um high in the rail
lassign [terminal gersa_drv_cload $xload $yload bottomplate] lb1 lb2 lb3 lb4
area metal3 [expr {$lb1 + 4.0}] 1.0 [expr {$lb3 - 4.0}] [expr {$lb2 + 0.5}]
via 2 3 $xload 2.0 [expr {$lb3 - $lb1 - 10.0}] 1.5

# Cell outline
set width [expr {$xload + $half(cload) + $::edge}]
set height [expr {max($yload + $tall(cload), [dict get $pair top]) + $::edge}]

# Ground rail, bias lines and their ports
frame $pair 2 $width $height

# Signal ports on the bottom edge, 0.4 um deep
pin gate2 metal3 $spine1 0 $spine2 $::deep
pin drain2 metal4 $down1 0 $down2 $::deep
pin rf_out metal3 $out1 0 $out2 $::deep

finish gersa_drv
quit -noprompt
