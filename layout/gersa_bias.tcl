# GERSA bias core layout

set here [file dirname [file normalize [info script]]]

# Delete only this block's cells, because the other blocks share the folder
cd build/layout
foreach stale [glob -nocomplain gersa_bias.mag gersa_bias_*.mag gersa_bias.gds] {
    file delete $stale
}

source [file join $here draw.tcl]

# Core finger counts: the Kx device and the output copy, in unit fingers
set kx 64
set copy 76

# Core array: five rows of 40 fingers, rows 4 and 5 the point images of rows
# 2 and 1, row 3 mirrored about its centre with the 1x pair in the middle.
# K is a Kx finger, O an output-copy finger, A a 1x finger, D a dummy.
set rows {
    {D D D O O O O D K K K K D O O O O D K K K K D O O O O D K K K K D O O O O D D D}
    {D D D K K K K D O O O O D K K K K D O O O O D K K K K D O O O O D K K K K D D D}
    {D D O O O O D K K K K D O O O O O O D A A D O O O O O O D K K K K D O O O O D D}
}
lappend rows [lreverse [lindex $rows 1]] [lreverse [lindex $rows 0]]
set count(K) 0
set count(O) 0
foreach row $rows {
    foreach finger $row {
        if {$finger in {K O}} { incr count($finger) }
    }
}
if {$count(K) != $kx || $count(O) != $copy} {
    error "core array holds $count(K) Kx and $count(O) copy fingers, not $kx and $copy"
}

# Kit devices
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set fingers [llength [lindex $rows 0]]
device gersa_bias_row $nfet [list w 4 l 0.15 nf $fingers guard 1 viagb 100]
device gersa_bias_rcore sky130_fd_pr__res_high_po_2p85 {l 6.63 guard 0}
device gersa_bias_rcopy sky130_fd_pr__res_high_po_2p85 {l 5.38 guard 0}
device gersa_bias_rcas sky130_fd_pr__res_high_po_2p85 {l 29.7 guard 0}
set nmos {guard 1 viagb 100 topc 1 botc 0}
set pmos {guard 1 viagb 100 topc 1 botc 0}
device gersa_bias_cascode $nfet [dict merge $nmos {w 8 l 0.5 nf 4}]
device gersa_bias_mc2 $nfet [dict merge $nmos {w 8 l 0.5 nf 1}]
device gersa_bias_diode $nfet [dict merge $nmos {w 8 l 0.15 nf 10}]
device gersa_bias_mirror $pfet [dict merge $pmos {w 12.8 l 2 nf 8}]
device gersa_bias_feed $pfet [dict merge $pmos {w 3.2 l 2 nf 1}]
device gersa_bias_n1 $nfet [dict merge $nmos {w 1 l 0.15 nf 1}]
device gersa_bias_n2 $nfet [dict merge $nmos {w 2 l 0.15 nf 1}]
device gersa_bias_n042 $nfet [dict merge $nmos {w 0.42 l 0.15 nf 1}]
device gersa_bias_load $nfet [dict merge $nmos {w 1.5 l 2 nf 1}]
device gersa_bias_pullup $pfet [dict merge $pmos {w 0.42 l 8 nf 1}]
device gersa_bias_p042 $pfet [dict merge $pmos {w 0.42 l 0.15 nf 1}]
device gersa_bias_p1 $pfet [dict merge $pmos {w 1 l 0.15 nf 1}]
device gersa_bias_p084 $pfet [dict merge $pmos {w 0.84 l 0.15 nf 1}]

load gersa_bias
select top cell

# Row pitch 5.57 um puts each row's bottom guard-ring edge on the top edge of
# the row below, as in the RF stages
set pitch 5.57
set centre [expr {([llength $rows] - 1) / 2.0}]

# Net of every diffusion strip in a row: groups of one device start and end
# on a source, and strips outside every group are the dummies' vss
proc strip_nets {row} {
    array set source {K nr O no A vss}
    array set drain {K d2 O do A n1}
    set nets {}
    set previous D
    set side source
    for {set strip 0} {$strip <= [llength $row]} {incr strip} {
        set left [expr {$strip > 0 ? [lindex $row [expr {$strip - 1}]] : "D"}]
        set right [expr {$strip < [llength $row] ? [lindex $row $strip] : "D"}]
        if {$left eq "D" && $right eq "D"} {
            lappend nets vss
        } elseif {$left eq "D"} {
            lappend nets $source($right)
            set side drain
        } elseif {$right eq "D" || $right ne $left} {
            lappend nets $source($left)
        } else {
            lappend nets [set ${side}($left)]
            set side [expr {$side eq "drain" ? "source" : "drain"}]
        }
    }
    return $nets
}

# Strip metal1 is 0.23 um wide and ends 2.0 um from the row's centre line;
# gate pads are 0.29 um wide from 2.16 to 2.39 um
set cell gersa_bias_row
set strips [dict get $::shape($cell) strips]
set reach 2.0
set padin 2.16
set padout 2.39
foreach r {0 1 2 3 4} {
    set row [lindex $rows $r]
    set y [expr {($r - $centre) * $pitch}]
    set ry($r) $y
    place $cell 0 $y
    set nets [strip_nets $row]
    set netlist($r) $nets

    # Pads of each finger: top or bottom, from the generated cell
    array unset side
    foreach key {top bottom} sign {1 -1} {
        foreach contact [dict get $::shape($cell) $key] {
            set finger [expr {int(round(([lindex $contact 0] - [lindex $strips 0 0]) / 0.48 - 0.5))}]
            set side($finger) $sign
        }
    }

    # Dummy gates: each pad joins a neighbouring strip, vss first, then nr,
    # by that strip's metal1 run on to the pad
    for {set finger 0} {$finger < [llength $row]} {incr finger} {
        if {[lindex $row $finger] ne "D"} continue
        set left [lindex $nets $finger]
        set right [lindex $nets [expr {$finger + 1}]]
        set strip [expr {$left eq "vss" || ($left eq "nr" && $right ne "vss") ? $finger : $finger + 1}]
        set x [lindex $strips $strip 0]
        set s $side($finger)
        area metal1 [expr {$x - 0.115}] [expr {$y + $s * ($reach - 0.1)}] [expr {$x + 0.115}] [expr {$y + $s * $padout}]
    }

    # Dummy-region strips down to the guard ring's metal1 (vss), one block
    # under the pads at each row end, because a pad and the ring would
    # otherwise leave a metal1 hole smaller than the kit allows
    set region {}
    for {set strip 0} {$strip <= [llength $row]} {incr strip} {
        set left [expr {$strip > 0 ? [lindex $row [expr {$strip - 1}]] : "D"}]
        set right [expr {$strip < [llength $row] ? [lindex $row $strip] : "D"}]
        if {$left ne "D" || $right ne "D"} continue
        set x [lindex $strips $strip 0]
        area metal1 [expr {$x - 0.115}] [expr {$y - 2.9}] [expr {$x + 0.115}] [expr {$y - $reach + 0.1}]
        lappend region $x
    }
    foreach {a b} [list [lindex $region 0] [lindex $region [expr {[llength $region] / 2 - 1}]] \
            [lindex $region [expr {[llength $region] / 2}]] [lindex $region end]] {
        area metal1 [expr {$a - 0.115}] [expr {$y - 2.9}] [expr {$b + 0.115}] [expr {$y - $padin}]
    }

    # Gate bars of each group, one per side, with a via up to the n1 band
    set start 0
    while {$start < [llength $row]} {
        set kind [lindex $row $start]
        set end $start
        while {$end + 1 < [llength $row] && [lindex $row [expr {$end + 1}]] eq $kind} { incr end }
        if {$kind ne "D"} {
            foreach s {1 -1} {
                set xs {}
                for {set finger $start} {$finger <= $end} {incr finger} {
                    if {$side($finger) == $s} { lappend xs [expr {[lindex $strips $finger 0] + 0.24}] }
                }
                set x1 [lindex $xs 0]
                set x2 [lindex $xs end]
                area metal1 [expr {$x1 - 0.145}] [expr {$y + $s * $padin}] [expr {$x2 + 0.145}] [expr {$y + $s * $padout}]
                via 1 2 [lindex $xs [expr {[llength $xs] / 2}]] [expr {$y + $s * 2.33}]
            }
        }
        set start [expr {$end + 1}]
    }

    # Sources and drains: via1 on the strip's half that its bus covers, via2 on the bus
    # Bus slots from the centre line: d2 0.2 to 0.85 up, no 1.15 to 2.6 up, do
    # 0.2 to 0.85 down, nr and the 1x sources 1.15 to 2.6 down
    array set slot {d2 {1 0.525} no {1 1.5} do {-1 0.525} nr {-1 1.5} vss {-1 1.5}}
    for {set strip 0} {$strip <= [llength $row]} {incr strip} {
        set net [lindex $nets $strip]
        set left [expr {$strip > 0 ? [lindex $row [expr {$strip - 1}]] : "D"}]
        set right [expr {$strip < [llength $row] ? [lindex $row $strip] : "D"}]
        if {$net eq "n1" || ($left eq "D" && $right eq "D")} continue
        set x [lindex $strips $strip 0]
        lassign $slot($net) s offset
        via 1 2 $x [expr {$y + $s * 1.0}] 0.26 1.5
        via 2 3 $x [expr {$y + $s * $offset}] 0.28 0.28 0.04 0.1
    }

    # 1x drain strip on both of its gate pads
    for {set strip 0} {$strip <= [llength $row]} {incr strip} {
        if {[lindex $nets $strip] ne "n1"} continue
        set x [lindex $strips $strip 0]
        area metal1 [expr {$x - 0.115}] [expr {$y - $padout}] [expr {$x + 0.115}] [expr {$y + $padout}]
    }
}

# Buses on metal3 along each row, in the slots that the strip vias land on;
# row 3 gives the middle of its nr slot to the 1x sources
set first [expr {[lindex $strips 0 0] - 0.2}]
set last [expr {[lindex $strips end 0] + 0.2}]
set collect(do) -11.6
set collect(d2) -13.0
foreach r {0 1 2 3 4} {
    set y $ry($r)
    area metal3 $first [expr {$y + 1.15}] $last [expr {$y + 2.6}]
    area metal3 [expr {$collect(d2) - 0.4}] [expr {$y + 0.2}] $last [expr {$y + 0.85}]
    area metal3 [expr {$collect(do) - 0.4}] [expr {$y - 0.85}] $last [expr {$y - 0.2}]
    if {$r == 2} {
        area metal3 $first [expr {$y - 2.6}] -1.2 [expr {$y - 1.15}]
        area metal3 -0.9 [expr {$y - 2.6}] 0.9 [expr {$y - 1.15}]
        area metal3 1.2 [expr {$y - 2.6}] $last [expr {$y - 1.15}]
    } else {
        area metal3 $first [expr {$y - 2.6}] $last [expr {$y - 1.15}]
    }
}

# n1 on metal2 bands over the gate pads and shared ring edges, joined at the left
set bottom [expr {$ry(0) - 2.51}]
set top [expr {$ry(4) + 2.51}]
set n1x -10.8
area metal2 $n1x $bottom $last [expr {$ry(0) - 2.15}]
foreach r {0 1 2 3} {
    area metal2 $n1x [expr {$ry($r) + 2.15}] $last [expr {$ry([expr {$r + 1}]) - 2.15}]
}
area metal2 $n1x [expr {$ry(4) + 2.15}] $last $top
area metal2 $n1x $bottom [expr {$n1x + 0.6}] $top

# d2 and do collectors on metal4 at the left
foreach net {d2 do} offset {0.525 -0.525} {
    set x $collect($net)
    area metal4 [expr {$x - 0.4}] [expr {$ry(0) + $offset - 0.35}] [expr {$x + 0.4}] [expr {$ry(4) + 0.9}]
    foreach r {0 1 2 3 4} {
        via 3 4 $x [expr {$ry($r) + $offset}] 0.32 0.32
    }
}

# nr and no fingers on metal4 across the rows, 1.2 um wide, clear of the
# 1x sources' vss strap in the middle
set taps {-8.7 nr -6.3 no -2.1 nr 2.7 no 5.7 nr 8.7 no}
foreach {x net} $taps {
    set offset [expr {$net eq "nr" ? -1.875 : 1.875}]
    area metal4 [expr {$x - 0.6}] [expr {$ry(0) - 2.6}] [expr {$x + 0.6}] [expr {$ry(4) + 2.6}]
    foreach r {0 1 2 3 4} {
        via 3 4 $x [expr {$ry($r) + $offset}] 0.8 1.0
    }
}

# 1x sources up to the vss strap
via 3 4 0 [expr {$ry(2) - 1.875}] 1.0 1.0

# Core resistors below the array, ROA R1A R1B ROB, under the no, nr and vss straps
set yres [expr {$ry(0) - 3.05 - 2.8 - 5.4}]
set resistor(ROA) {gersa_bias_rcopy -6.3}
set resistor(R1A) {gersa_bias_rcore -2.1}
set resistor(R1B) {gersa_bias_rcore 2.1}
set resistor(ROB) {gersa_bias_rcopy 6.3}
foreach name {ROA R1A R1B ROB} {
    lassign $resistor($name) cell x
    place $cell $x $yres
    foreach end {top bottom} {
        lassign [terminal $cell $x $yres $end] hx hy
        set head($name,$end) [list $hx $hy]
    }
}

# nr and no straps down to R1A's and ROA's heads
foreach name {R1A ROA} {
    lassign $head($name,top) x y
    via 1 4 $x $y 2.0 1.2
    area metal4 [expr {$x - 0.6}] [expr {$y - 0.65}] [expr {$x + 0.6}] [expr {$ry(0) - 2.0}]
}

# vss strap from the 1x sources to the heads of R1B and ROB
set vsstop -14.2
set vssbottom -16.0
area metal4 -0.8 $vssbottom 0.8 [expr {$ry(2) - 1.2}]
area metal4 -0.8 $vssbottom 7.0 $vsstop
foreach name {R1B ROB} {
    lassign $head($name,top) x y
    via 1 4 $x $y 2.0 1.2
    area metal4 [expr {$x - 0.6}] [expr {$y - 0.65}] [expr {$x + 0.6}] $vsstop
}

# r1m: R1A and R1B bottom heads side by side
lassign $head(R1A,bottom) x1 y
lassign $head(R1B,bottom) x2 y
area metal1 [expr {$x1 + 1.0}] [expr {$y - 0.6}] [expr {$x2 - 1.0}] [expr {$y + 0.6}]

# rom: ROA and ROB bottom heads on metal3 below the R1 heads
set romy [expr {$yres - 5.4 - 0.8}]
foreach name {ROA ROB} {
    lassign $head($name,bottom) x y
    via 1 3 $x $y 2.0 1.2
    area metal3 [expr {$x - 0.6}] [expr {$romy - 1.2}] [expr {$x + 0.6}] $y
}
area metal3 [lindex $head(ROA,bottom) 0] [expr {$romy - 1.2}] [lindex $head(ROB,bottom) 0] $romy

# Guard rings of the core array to the vss strap, right of R1B's drop
area metal1 3.7 [expr {$vsstop - 0.7}] 4.7 [expr {$ry(0) - 2.8}]
via 1 4 4.2 [expr {$vsstop - 0.15}] 0.6 0.3

# Placement of one row of cells from the left ring edge x0, rings gap um apart
proc row_of {cells x0 gap} {
    set centres {}
    foreach cell $cells {
        lassign [dict get $::shape($cell) ring] x1 y1 x2 y2
        lappend centres [expr {$x0 - $x1}]
        set x0 [expr {$x0 - $x1 + $x2 + $gap}]
    }
    return $centres
}

# A strip's own metal2 run from a via1 at x y to a via2 on a metal3 line at yline
proc drop {x y yline} {
    via 1 2 $x $y
    area metal2 [expr {$x - 0.18}] [expr {min($y, $yline) - 0.18}] [expr {$x + 0.18}] [expr {max($y, $yline) + 0.18}]
    via 2 3 $x $yline 0.28 0.28 0.04 0.1
}

# Cascode row above the array: MCO, MC2, MGA and the MGB diode
set yc [expr {$ry(4) + 3.05 + 0.4 + 5.05}]
lassign [row_of {gersa_bias_cascode gersa_bias_mc2 gersa_bias_cascode gersa_bias_diode} -10.3 0.6] xmco xmc2 xmga xmgb
foreach cell {gersa_bias_cascode gersa_bias_mc2 gersa_bias_cascode gersa_bias_diode} x [list $xmco $xmc2 $xmga $xmgb] {
    place $cell $x $yc
}
set cascode [dict get $::shape(gersa_bias_cascode) bottom]
set gates [dict get $::shape(gersa_bias_cascode) top]

# Gate bars of the L = 0.5 um devices, raised so that a via clears the strips
foreach cell {gersa_bias_cascode gersa_bias_mc2 gersa_bias_cascode} x [list $xmco $xmc2 $xmga] {
    set pads [dict get $::shape($cell) top]
    area metal1 [expr {$x + [lindex $pads 0 0] - 0.23}] [expr {$yc + 4.005}] [expr {$x + [lindex $pads end 0] + 0.23}] [expr {$yc + 4.6}]
}

# do: MCO sources to the do collector
foreach index {0 2 4} {
    via 1 2 [expr {$xmco + [lindex $cascode $index 0]}] [expr {$yc - 2.5}] 0.26 0.6
}
area metal2 [expr {$collect(do) - 0.4}] [expr {$yc - 2.85}] [expr {$xmco + [lindex $cascode 4 0] + 0.18}] [expr {$yc - 2.15}]
area metal4 [expr {$collect(do) - 0.4}] [expr {$ry(4) - 0.525}] [expr {$collect(do) + 0.4}] [expr {$yc - 2.15}]
via 2 4 $collect(do) [expr {$yc - 2.5}] 0.4 0.4

# d2: MC2 source to the d2 collector, under MCO
via 1 2 [expr {$xmc2 - 0.395}] [expr {$yc - 3.5}] 0.26 0.6
area metal2 [expr {$collect(d2) - 0.4}] [expr {$yc - 3.85}] [expr {$xmc2 - 0.215}] [expr {$yc - 3.15}]
area metal4 [expr {$collect(d2) - 0.4}] [expr {$ry(4) + 0.525}] [expr {$collect(d2) + 0.4}] [expr {$yc - 3.15}]
via 2 4 $collect(d2) [expr {$yc - 3.5}] 0.4 0.4

# iref: MCO drains to the port on the left edge
set west -17.6
foreach index {1 3} {
    via 1 2 [expr {$xmco + [lindex $cascode $index 0]}] [expr {$yc + 1.5}] 0.26 0.6
}
area metal2 $west [expr {$yc + 1.15}] [expr {$xmco + [lindex $cascode 3 0] + 0.18}] [expr {$yc + 1.85}]
pin iref metal2 $west [expr {$yc + 1.15}] [expr {$west + 0.4}] [expr {$yc + 1.85}]

# gm: MGA sources, MGB drains and MGB gates
set diode [dict get $::shape(gersa_bias_diode) strips]
foreach index {0 2 4} {
    via 1 2 [expr {$xmga + [lindex $cascode $index 0]}] [expr {$yc - 3.5}] 0.26 0.6
}
for {set index 1} {$index < [llength $diode]} {incr index 2} {
    via 1 2 [expr {$xmgb + [lindex $diode $index 0]}] [expr {$yc - 3.5}] 0.26 0.6
}
area metal2 [expr {$xmga + [lindex $cascode 0 0] - 0.18}] [expr {$yc - 3.85}] [expr {$xmgb + [lindex $diode end 0]}] [expr {$yc - 3.15}]
foreach key {top bottom} sign {1 -1} {
    set pads [dict get $::shape(gersa_bias_diode) $key]
    area metal1 [expr {$xmgb + [lindex $pads 0 0] - 0.145}] [expr {$yc + $sign * 4.16}] [expr {$xmgb + [lindex $diode end 0] + 0.55}] [expr {$yc + $sign * 4.39}]
}
area metal1 [expr {$xmgb + [lindex $diode end 0] + 0.32}] [expr {$yc - 4.39}] [expr {$xmgb + [lindex $diode end 0] + 0.55}] [expr {$yc + 4.39}]
set pad [lindex [dict get $::shape(gersa_bias_diode) bottom] 2 0]
via 1 2 [expr {$xmgb + $pad}] [expr {$yc - 4.33}]
area metal2 [expr {$xmgb + $pad - 0.18}] [expr {$yc - 4.51}] [expr {$xmgb + $pad + 0.18}] [expr {$yc - 3.5}]

# vss: MGB sources to the vss spine right of the cascodes
set spine 11.5
for {set index 0} {$index < [llength $diode]} {incr index 2} {
    via 1 2 [expr {$xmgb + [lindex $diode $index 0]}] [expr {$yc - 2.5}] 0.26 0.6
}
area metal2 [expr {$xmgb + [lindex $diode 0 0] - 0.18}] [expr {$yc - 2.85}] [expr {$spine + 0.3}] [expr {$yc - 2.15}]
via 2 4 $spine [expr {$yc - 2.5}] 0.4 0.4

# g2: MC2 and MGA gates, MGA drains, on a metal2 line above the gate bars
set yg2 [expr {$yc + 4.4}]
via 1 2 $xmc2 $yg2
via 1 2 $xmga $yg2
foreach index {1 3} {
    set x [expr {$xmga + [lindex $cascode $index 0]}]
    via 1 2 $x [expr {$yc + 1.5}] 0.26 0.6
    area metal2 [expr {$x - 0.18}] [expr {$yc + 1.5}] [expr {$x + 0.18}] $yg2
}
area metal2 [expr {$xmc2 - 0.18}] [expr {$yg2 - 0.2}] [expr {$spine + 0.3}] [expr {$yg2 + 0.2}]

# dp: MC2 drain on metal3 to the dp riser right of MGB
set xdp 9.7
via 1 3 [expr {$xmc2 + 0.395}] [expr {$yc + 2.5}] 0.26 0.28 0.05 0.1
area metal3 [expr {$xmc2 + 0.2}] [expr {$yc + 2.2}] [expr {$xdp + 0.3}] [expr {$yc + 2.8}]

# c1: MCO gates on metal3 to the c1 riser over RC
set xrc -15.6
via 1 3 $xmco $yg2
area metal3 [expr {$xrc - 0.6}] [expr {$yg2 - 0.3}] [expr {$xmco + 0.3}] [expr {$yg2 + 0.3}]

# RC beside the collectors: n1 at its bottom head, c1 at its top
place gersa_bias_rcas $xrc 0
lassign [terminal gersa_bias_rcas $xrc 0 bottom] x y
via 1 2 $x $y 2.0 1.2
area metal2 $n1x [expr {$y - 0.65}] [expr {$n1x + 0.6}] $bottom
area metal2 [expr {$x - 1.05}] [expr {$y - 0.65}] [expr {$n1x + 0.6}] [expr {$y + 0.55}]
lassign [terminal gersa_bias_rcas $xrc 0 top] x y
via 1 3 $x $y 2.0 1.2

# PMOS mirror: two rows of eight 12.8 um fingers sharing a guard-ring edge,
# MP1 (c1) and MP2 (dp) drains in common centroid
set mirror gersa_bias_mirror
lassign [dict get $::shape($mirror) ring] x1 y1 x2 y2
set xm [expr {-10.3 - $x1}]
set yp1 [expr {$yc + 5.05 + 1.0 - [lindex [dict get $::shape($mirror) well] 1]}]
set yp2 [expr {$yp1 + 2 * $y2 - 0.17}]
set pstrips [dict get $::shape($mirror) bottom]
set ppads [lsearch -all -inline -index 1 -real -regexp [dict get $::shape($mirror) top] {^6\.}]
set xpg 10.6
foreach y [list $yp1 $yp2] drains {{c1 dp dp c1} {dp c1 c1 dp}} {
    place $mirror $xm $y

    # Sources down to the guard ring's metal1 (vdd)
    foreach index {0 2 4 6 8} {
        set x [expr {$xm + [lindex $pstrips $index 0]}]
        area metal1 [expr {$x - 0.115}] [expr {$y - 7.0}] [expr {$x + 0.115}] [expr {$y - 6.5}]
    }

    # Drains on the c1 strap above the centre line and the dp strap below it
    foreach index {1 3 5 7} net $drains {
        set x [expr {$xm + [lindex $pstrips $index 0]}]
        via 1 2 $x [expr {$y + ($net eq "c1" ? 2.0 : -2.0)}] 0.26 0.6
    }
    area metal2 [expr {$xrc - 0.6}] [expr {$y + 1.6}] [expr {$xm + 9.5}] [expr {$y + 2.4}]
    via 2 3 $xrc [expr {$y + 2.0}] 0.4 0.4
    area metal2 [expr {$xm - 9.5}] [expr {$y - 2.4}] [expr {$xdp + 0.3}] [expr {$y - 1.6}]
    via 2 3 $xdp [expr {$y - 2.0}] 0.4 0.4

    # Gates on one bar, out to the pg riser
    area metal1 [expr {$xm + [lindex $ppads 0 0] - 0.98}] [expr {$y + 6.425}] [expr {$xm + [lindex $ppads end 0] + 0.98}] [expr {$y + 6.655}]
    set x [expr {$xm + [lindex $ppads end 0]}]
    via 1 2 $x [expr {$y + 6.6}]
    area metal2 [expr {$x - 0.18}] [expr {$y + 6.42}] [expr {$xpg + 0.3}] [expr {$y + 6.78}]
    via 2 3 $xpg [expr {$y + 6.6}] 0.28 0.28 0.04 0.1
}
area metal3 [expr {$xrc - 0.6}] [expr {[lindex [terminal gersa_bias_rcas $xrc 0 top] 1] - 0.65}] [expr {$xrc + 0.6}] [expr {$yp2 + 2.4}]
area metal3 [expr {$xdp - 0.3}] 19.95 [expr {$xdp + 0.3}] [expr {$yp2 - 1.6}]

# Start-up, power-down and feed devices right of the spine, NMOS on a vss
# rail and PMOS on the mirror's vdd rail: name cell left-strip right-strip gate
set small_n {
    MF gersa_bias_n1 pg dp dp
    MFS gersa_bias_load vss pg n1
    MSK gersa_bias_n1 pg ks x
    MSE gersa_bias_n1 ks vss pdb
    MSX gersa_bias_n2 vss x n1
    MPD gersa_bias_n1 n1 vss power_down
    MIN gersa_bias_n042 vss pdb power_down
    MSG gersa_bias_n1 vdd sg x
    MSH gersa_bias_n1 sg g2 pdb
}
set small_p {
    MSU gersa_bias_pullup vdd x power_down
    MSP gersa_bias_p042 vdd x pdb
    MPU gersa_bias_p1 vdd pg pdb
    MIP gersa_bias_p084 vdd pdb power_down
    MPB gersa_bias_feed vdd g2 pg
}
set yrn 17.2
set yrp [expr {$yp1 - $y2}]
# PMOS rings 0.3 um apart, so that their n-wells merge
foreach list {small_n small_p} rail [list $yrn $yrp] gap {0.6 0.3} {
    set cells {}
    foreach {name cell left right gate} [set $list] { lappend cells $cell }
    set xs [row_of $cells 13.0 $gap]
    foreach {name cell left right gate} [set $list] x $xs {
        set y [expr {$rail - [lindex [dict get $::shape($cell) ring] 1]}]
        place $cell $x $y
        set contacts [dict get $::shape($cell) bottom]
        set pad [lindex [lsort -real -index 1 [dict get $::shape($cell) top]] 0]
        set dev($name) [dict create x $x y $y \
            left [list [expr {$x + [lindex $contacts 0 0]}] [expr {$y + [lindex $contacts 0 1]}]] \
            right [list [expr {$x + [lindex $contacts 1 0]}] [expr {$y + [lindex $contacts 1 1]}]] \
            gate [list [expr {$x + [lindex $pad 0]}] [expr {$y + [lindex $pad 1]}]] \
            nets [list $left $right $gate]]
        set rowend [expr {$x + [lindex [dict get $::shape($cell) ring] 2]}]
    }
    set rowends($list) $rowend
}
puts "small rows end at $rowends(small_n) and $rowends(small_p)"

# Metal3 lines of the small rows: below the NMOS row for its strips, between
# the rows for NMOS gates and PMOS drains, above the PMOS row for its gates
array set line {
    below,pg 16.4 below,x 14.7 below,n1 13.47 below,pdb 12.6 below,vdd 11.75 below,g2 10.9
    middle,dp 20.2 middle,n1 21.2 middle,x 22.05 middle,pdb 22.9 middle,g2 24.04
    middle,power_down 24.9 middle,pg 25.75
    above,power_down 31.3 above,pdb 32.15 above,pg 33.0
}
set jumpers {pg x pdb power_down g2 vdd n1}
set xj [expr {max($rowends(small_n), $rowends(small_p)) + 1.0}]
foreach net $jumpers {
    set jump($net) $xj
    set xj [expr {$xj + 1.0}]
}
set east [expr {$xj - 0.1}]

# Rails: vss under the NMOS row to the spine, vdd from the mirror along the PMOS row
set bottomedge [expr {$romy - 1.2}]
area metal1 [expr {$spine - 0.6}] [expr {$yrn - 0.5}] $rowends(small_n) [expr {$yrn + 0.2}]
area metal4 [expr {$spine - 0.6}] $bottomedge [expr {$spine + 0.6}] [expr {$yrn + 0.2}]
area metal4 0 $vssbottom [expr {$spine + 0.6}] $vsstop
via 1 4 $spine [expr {$yrn - 0.15}] 0.6 0.3
area metal1 [expr {$xm - 9.705}] [expr {$yrp - 0.5}] $east [expr {$yrp + 0.2}]

# Each small device: supply strips onto the rail, other strips down (NMOS)
# or up (PMOS) to their lines, gates to theirs
foreach {list strips gates} {small_n below middle small_p middle above} {
    foreach {name cell left right gate} [set $list] {
        set d $dev($name)
        set rail [expr {$list eq "small_n" ? $yrn : $yrp}]
        foreach end {left right} net [list $left $right] {
            lassign [dict get $d $end] x y
            if {$net in {vss vdd} && !($net eq "vdd" && $list eq "small_n")} {
                area metal1 [expr {$x - 0.115}] $rail [expr {$x + 0.115}] $y
            } elseif {[info exists line($strips,$net)]} {
                drop $x $y $line($strips,$net)
                lappend span($strips,$net) $x
            }
        }
        lassign [dict get $d gate] x y
        drop $x [expr {$y + 0.1}] $line($gates,$gate)
        lappend span($gates,$gate) $x
    }
}

# MF is a diode: its dp strip runs up on to its gate pad
lassign [dict get $dev(MF) right] x y
area metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {[lindex [dict get $dev(MF) gate] 1] + 0.115}]

# ks and sg: strips of neighbouring devices joined across their ring edges
foreach {a b} {MSK MSE MSG MSH} {
    lassign [dict get $dev($a) right] x1 y
    lassign [dict get $dev($b) left] x2 y
    area metal1 [expr {$x1 - 0.115}] [expr {$y - 0.15}] [expr {$x2 + 0.115}] [expr {$y + 0.15}]
}

# Lines, each from its leftmost drop to its jumper
lappend span(middle,dp) $xdp
lappend span(middle,pg) $xpg
lappend span(middle,g2) $spine
lappend span(below,n1) $spine
foreach key [array names line] {
    lassign [split $key ,] set net
    set x1 [expr {[tcl::mathfunc::min {*}$span($key)] - 0.3}]
    set x2 [expr {[info exists jump($net)] ? $jump($net) + 0.3 : [tcl::mathfunc::max {*}$span($key)] + 0.3}]
    area metal3 $x1 [expr {$line($key) - 0.25}] $x2 [expr {$line($key) + 0.25}]
}

# Jumpers on metal4 joining each net's lines
foreach net $jumpers {
    set ys {}
    foreach key [array names line *,$net] { lappend ys $line($key) }
    if {$net eq "vdd"} { lappend ys [expr {$yrp - 0.15}] }
    set x $jump($net)
    area metal4 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    foreach y $ys {
        if {$net eq "vdd" && $y > 20} {
            via 1 4 $x $y 0.4 0.4
        } else {
            via 3 4 $x $y 0.32 0.32
        }
    }
}

# Risers: pg from the mirror gates down to its middle line, n1 and g2 from
# the core and cascode rows on to the lines right of the spine
area metal3 [expr {$xpg - 0.3}] [expr {$line(middle,pg) - 0.25}] [expr {$xpg + 0.3}] [expr {$yp2 + 6.9}]
area metal2 $last [expr {$ry(4) + 2.15}] [expr {$spine + 0.3}] [expr {$ry(4) + 2.51}]
via 2 3 $spine $line(below,n1) 0.28 0.28 0.04 0.1
via 2 3 $spine $line(middle,g2) 0.28 0.28 0.04 0.1

# Ports on the cell edge
pin vss metal4 [expr {$spine - 0.6}] $bottomedge [expr {$spine + 0.6}] [expr {$bottomedge + 0.5}]
pin vdd metal1 [expr {$east - 0.4}] [expr {$yrp - 0.5}] $east [expr {$yrp + 0.2}]
area metal3 $jump(power_down) [expr {$line(above,power_down) - 0.25}] $east [expr {$line(above,power_down) + 0.25}]
pin power_down metal3 [expr {$east - 0.4}] [expr {$line(above,power_down) - 0.25}] $east [expr {$line(above,power_down) + 0.25}]

finish gersa_bias
quit -noprompt
