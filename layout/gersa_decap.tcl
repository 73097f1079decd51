# GERSA decoupling and DC-block layout

set here [file dirname [file normalize [info script]]]

source [file join $here draw.tcl]
begin gersa_decap

# Kit devices: supply MIMs in columns, whose top plates the generator joins
set mim sky130_fd_pr__cap_mim_m3_1
set branch sky130_fd_pr__res_high_po_5p73
device gersa_decap_block $mim {w 22.21 l 22.21}
device gersa_decap_clna $mim {w 30 l 30 ny 5}
device gersa_decap_column $mim {w 30 l 30 ny 6}
device gersa_decap_rlna $branch {w 5.73 l 0.51 nx 10}
device gersa_decap_rdrv $branch {w 5.73 l 0.51 nx 28}

load gersa_decap
select top cell

# Half extents of each part, from its cell
foreach part {block clna column rlna rdrv} {
    lassign [dict get $::shape(gersa_decap_$part) extent] x1 y1 x2 y2
    set half($part) $x2
    set tall($part) $y2
}

# Parts keep 1 um from the cell edges. Separate MIM arrays stand 1.5 um
# apart, so that each plate keeps capm.11's 1.34 um from unrelated metal3.
set edge 1.0
set gap 1.5

# Resistor row on the vdd bus: the heads' metal4 pads end 0.4 um from the
# row's centre line, and metal5 keeps 2.3 um from it (met5.2, 1.6 um
# apart); the row's centre at 6.3 um leaves the vdd bus 4 um of metal5
set yrow [expr {$edge + 5.3}]
set xlna [expr {$edge + $half(rlna)}]
place gersa_decap_rlna $xlna $yrow

# MIM columns left to right: two of Clna (ten units), one of Cvdd (six),
# five of Cdrv (thirty)
set pitch [expr {2 * $half(column) + $gap}]
set columns {}
for {set index 0} {$index < 2 + 1 + 5} {incr index} {
    lappend columns [expr {$edge + $half(column) + $index * $pitch}]
}
set xvdd [lindex $columns 2]

# Rdrv's row starts 1.6 um (met5.2) past Cvdd's strap to the vdd bus,
# which is 3 um wide and runs down at Cvdd's top-plate link; the generator
# draws that link at the centre of the top plate's contact
lassign [dict get $::shape(gersa_decap_column) plate] px1 py1 px2 py2
set stub [expr {-($px1 + $px2) / 2}]
set feed1 [expr {$xvdd - $stub - 1.5}]
set feed2 [expr {$xvdd - $stub + 1.5}]
set xdrv [expr {$feed2 + 1.6 + $half(rdrv)}]
place gersa_decap_rdrv $xdrv $yrow

# Each head up to metal4, the cut area inside the head's contact (5.57 by
# 1.99 um)
foreach row {rlna rdrv} x [list $xlna $xdrv] {
    foreach kind {top bottom} {
        foreach head [dict get $::shape(gersa_decap_$row) $kind] {
            lassign $head hx hy
            via 1 4 [expr {$x + $hx}] [expr {$yrow + $hy}] 4.5 1.5
        }
    }
}

# Cell width from the last column
set width [expr {[lindex $columns end] + $half(column) + $edge}]

# vdd bus along the bottom edge on metal4 and metal5, its via4 array
# 0.4 um inside the metal5 (via4 enclosure 0.31 um) and 1 um from the ends
set low4 [expr {$yrow - 0.4}]
set low5 [expr {$yrow - 2.3}]
area metal4 0 0 $width $low4
area metal5 0 0 $width $low5
via 4 5 [expr {$width / 2}] [expr {$low5 / 2}] [expr {$width - 2.0}] [expr {$low5 - 0.8}]

# Branch buses above the rows, 15.6 um on metal4 and 13.7 um on metal5,
# vdd_lna from the left edge and vdd_drv to the right edge, with via4 as
# on the vdd bus
set high4 [expr {$yrow + 0.4}]
set high5 [expr {$yrow + 2.3}]
set top [expr {$yrow + 16.0}]
set lna2 [expr {$xlna + $half(rlna)}]
set drv1 [expr {$xdrv - $half(rdrv)}]
foreach {x1 x2} [list 0 $lna2 $drv1 $width] {
    area metal4 $x1 $high4 $x2 $top
    area metal5 $x1 $high5 $x2 $top
    via 4 5 [expr {($x1 + $x2) / 2}] [expr {($high5 + $top) / 2}] [expr {$x2 - $x1 - 2.0}] [expr {$top - $high5 - 0.8}]
}

# Columns 0.5 um above the branch buses, each fed by a metal4 tab 3 um wide
# at its top-plate link, 0.5 um into the bus and 0.3 um into the column,
# clear of the bottom plate's metal4 strip
set base [expr {$top + 0.5}]
set cells [list gersa_decap_clna gersa_decap_clna gersa_decap_column \
    gersa_decap_column gersa_decap_column gersa_decap_column gersa_decap_column gersa_decap_column]
set summit 0
foreach x $columns cell $cells {
    lassign [dict get $::shape($cell) extent] ex1 ey1 ex2 ey2
    set y [expr {$base - $ey1}]
    place $cell $x $y
    set summit [expr {max($summit, $y + $ey2)}]
    lappend placed [list $cell $x $y]
    area metal4 [expr {$x - $stub - 1.5}] [expr {$top - 0.5}] [expr {$x - $stub + 1.5}] [expr {$base + 0.3}]
}

# Cvdd's tab runs on down, 0.5 um into the vdd bus
area metal4 $feed1 [expr {$low4 - 0.5}] $feed2 $base

# vss bus on metal3 1.5 um above the tallest column, 3 um high; each
# column's bottom plate reaches it over its full width, from 1 um inside
# the plate to 0.1 um into the bus
set vss1 [expr {$summit + $gap}]
set vss2 [expr {$vss1 + 3.0}]
area metal3 $edge $vss1 [expr {$width - $edge}] $vss2
foreach item $placed {
    lassign $item cell x y
    lassign [terminal $cell $x $y bottomplate] bx1 by1 bx2 by2
    area metal3 $bx1 [expr {$by2 - 1.0}] $bx2 [expr {$vss1 + 0.1}]
}

# Signal row 4 um above the vss bus, which leaves room for each group's
# bottom-plate bar: Cin1, Cin2 then Ccc1 to Ccc4, with ground straps 2 um
# wide to the left of each group and right of the last
set ysignal [expr {$vss2 + $gap + 4.0 + $tall(block)}]
set step [expr {2 * $half(block) + $gap}]
set strap1 $edge
set cin1 [expr {$strap1 + 2.0 + $gap + $half(block)}]
set cin [list $cin1 [expr {$cin1 + $step}]]
set strap2 [expr {[lindex $cin end] + $half(block) + $gap}]
set ccc1 [expr {$strap2 + 2.0 + $gap + $half(block)}]
set ccc [list $ccc1 [expr {$ccc1 + $step}] [expr {$ccc1 + 2 * $step}] [expr {$ccc1 + 3 * $step}]]
set strap3 [expr {[lindex $ccc end] + $half(block) + $gap}]
foreach x [concat $cin $ccc] {
    place gersa_decap_block $x $ysignal
}

# Join each group's bottom plates by a metal3 bar 2 um high and 2 um below
# the row, entered by a 6 um tab that reaches 0.5 um into each plate, and
# its top plates by a metal4 bar 2 um high and 0.5 um above the row,
# entered by a 2 um stub from 1 um inside each plate; the bars run 3 um
# past the outer blocks' centres
set row1 [expr {$ysignal - $tall(block)}]
set row2 [expr {$ysignal + $tall(block)}]
set bar1 [expr {$row2 + 0.5}]
set bar2 [expr {$bar1 + 2.0}]
foreach group [list $cin $ccc] {
    set first [lindex $group 0]
    set last [lindex $group end]
    area metal3 [expr {$first - 3.0}] [expr {$row1 - 4.0}] [expr {$last + 3.0}] [expr {$row1 - 2.0}]
    foreach x $group {
        area metal3 [expr {$x - 3.0}] [expr {$row1 - 2.0}] [expr {$x + 3.0}] [expr {$row1 + 0.5}]
    }
    area metal4 [expr {$first - $half(block) + 1.0}] $bar1 [expr {$last}] $bar2
    foreach x $group {
        lassign [terminal gersa_decap_block $x $ysignal plate] px1 py1 px2 py2
        set centre [expr {($px1 + $px2) / 2}]
        area metal4 [expr {$centre - 1.0}] [expr {$py2 - 1.0}] [expr {$centre + 1.0}] $bar1
    }
}

# Ground rail along the top edge on metal1 and metal2, 4 um high and 1 um
# above the bars, with a via1 array 0.6 um inside its edges
set rail1 [expr {$bar2 + 1.0}]
set height [expr {$rail1 + 4.0}]
area metal1 0 $rail1 $width $height
area metal2 0 $rail1 $width $height
via 1 2 [expr {$width / 2}] [expr {($rail1 + $height) / 2}] [expr {$width - 1.2}] 2.8

# Ground straps from the vss bus up to the rail, via2 0.2 um inside them
foreach {x1 x2} [list $strap1 [expr {$strap1 + 2.0}] $strap2 [expr {$strap2 + 2.0}] $strap3 [expr {$width - $edge}]] {
    area metal3 $x1 $vss1 $x2 $height
    via 2 3 [expr {($x1 + $x2) / 2}] [expr {($rail1 + $height) / 2}] [expr {$x2 - $x1 - 0.4}] 2.8
}

# Signal ports 3 um wide up through the rail: top plates on metal4 from
# 1 um inside the bars' left ends, bottom plates on metal3 from 5 um above
# the centre of the last block of each group, 4 um right of it
set in1 [expr {[lindex $cin 0] - $half(block) + 1.0}]
set cc1 [expr {[lindex $ccc 0] - $half(block) + 1.0}]
set gate1 [expr {[lindex $cin end] + 4.0}]
set gate2 [expr {[lindex $ccc end] + 4.0}]
area metal4 $in1 $bar1 [expr {$in1 + 3.0}] $height
area metal4 $cc1 $bar1 [expr {$cc1 + 3.0}] $height
area metal3 $gate1 [expr {$ysignal + 5.0}] [expr {$gate1 + 3.0}] $height
area metal3 $gate2 [expr {$ysignal + 5.0}] [expr {$gate2 + 3.0}] $height

# Ports 0.4 um deep: signal and ground on the top edge (the stages), vdd
# on the bottom edge, each branch on its own side edge
set deep 0.4
pin in_match metal4 $in1 [expr {$height - $deep}] [expr {$in1 + 3.0}] $height
pin gate1 metal3 $gate1 [expr {$height - $deep}] [expr {$gate1 + 3.0}] $height
pin drain1 metal4 $cc1 [expr {$height - $deep}] [expr {$cc1 + 3.0}] $height
pin gate2 metal3 $gate2 [expr {$height - $deep}] [expr {$gate2 + 3.0}] $height
pin vss metal2 0 [expr {$height - $deep}] $width $height
pin vdd metal5 0 0 $width $deep
pin vdd_lna metal5 0 $high5 $deep $top
pin vdd_drv metal5 [expr {$width - $deep}] $high5 $width $top

finish gersa_decap
quit -noprompt
