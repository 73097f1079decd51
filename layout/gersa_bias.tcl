# GERSA bias core layout

set here [file dirname [file normalize [info script]]]

source [file join $here draw.tcl]
begin gersa_bias

# Core finger counts: the Kx device, the output copy and the 1x device
set kx 64
set copy 76
set ones 2

# Core array: five rows, rows 4 and 5 the point images of rows 2 and 1, and
# row 3 mirrored about its centre with the 1x fingers (A) in the middle.
# Groups of four fingers alternate between the Kx device (K) and the output
# copy (O) through rows 1, 2 and the left half of row 3; a remainder smaller
# than two groups stays in one group. A dummy (D) separates groups of the
# two devices, groups of one device in a row merge, and each row ends in at
# least two dummies.
set group 4
set remain(K) [expr {$kx / 2}]
set remain(O) [expr {$copy / 2}]
set kind O
set groups {}
while {$remain(K) + $remain(O) > 0} {
    if {$remain($kind) == 0} { set kind [expr {$kind eq "K" ? "O" : "K"}] }
    set size [expr {$remain($kind) < 2 * $group ? $remain($kind) : $group}]
    lappend groups [lrepeat $size $kind]
    incr remain($kind) -$size
    set kind [expr {$kind eq "K" ? "O" : "K"}]
}

# Rows 1 and 2 take groups up to a fifth of the fingers each, row 3's half the rest
set target [expr {($kx + $copy) / 5}]
set halves {}
set row {}
foreach fingers $groups {
    if {[llength $halves] < 2 && [llength [lsearch -all -not $row D]] >= $target} {
        lappend halves $row
        set row {}
    }
    if {$row ne {} && [lindex $row end] ne [lindex $fingers 0]} { lappend row D }
    lappend row {*}$fingers
}
lassign $halves one two
set middle [concat $row D [lrepeat $ones A] D [lreverse $row]]

# Pad every row to one even length with dummies at its ends
set width 0
foreach row [list $one $two $middle] {
    set width [expr {max($width, [llength $row] + 4)}]
}
set width [expr {$width + $width % 2}]
set rows {}
foreach row [list $one $two $middle] {
    set pad [expr {$width - [llength $row]}]
    lappend rows [concat [lrepeat [expr {$pad / 2}] D] $row [lrepeat [expr {$pad - $pad / 2}] D]]
}
lappend rows [lreverse [lindex $rows 1]] [lreverse [lindex $rows 0]]
foreach row $rows { puts "core row: [join $row {}]" }

# Kit devices: the core rows at the RF fingers' size and pitch, every other
# device at its schematic size with its gate contacts on top
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set top {guard 1 viagb 100 topc 1 botc 0}
device gersa_bias_row $nfet [list w 4 l 0.15 nf $width guard 1 viagb 100]
device gersa_bias_rcore sky130_fd_pr__res_high_po_2p85 {l 6.63 guard 0}
device gersa_bias_rcopy sky130_fd_pr__res_high_po_2p85 {l 5.38 guard 0}
device gersa_bias_rcas sky130_fd_pr__res_high_po_2p85 {l 29.7 guard 0}
device gersa_bias_cascode $nfet [dict merge $top {w 8 l 0.5 nf 4}]
device gersa_bias_mc2 $nfet [dict merge $top {w 8 l 0.5 nf 1}]
device gersa_bias_diode $nfet [dict merge $top {w 8 l 0.15 nf 10}]
device gersa_bias_mirror $pfet [dict merge $top {w 12.8 l 2 nf 8}]
device gersa_bias_feed $pfet [dict merge $top {w 3.2 l 2 nf 1}]
device gersa_bias_n1 $nfet [dict merge $top {w 1 l 0.15 nf 1}]
device gersa_bias_n2 $nfet [dict merge $top {w 2 l 0.15 nf 1}]
device gersa_bias_n042 $nfet [dict merge $top {w 0.42 l 0.15 nf 1}]
device gersa_bias_load $nfet [dict merge $top {w 1.5 l 2 nf 1}]
device gersa_bias_pullup $pfet [dict merge $top {w 0.42 l 8 nf 1}]
device gersa_bias_p042 $pfet [dict merge $top {w 0.42 l 0.15 nf 1}]
device gersa_bias_p1 $pfet [dict merge $top {w 1 l 0.15 nf 1}]
device gersa_bias_p084 $pfet [dict merge $top {w 0.84 l 0.15 nf 1}]

load gersa_bias
select top cell

# Row geometry from the generated row. Strip metal1 is 0.23 um wide and runs
# 0.06 um past its contacts; gate pads are 0.29 by 0.23 um.
set cell gersa_bias_row
set strips [dict get $::shape($cell) strips]
set step [expr {[lindex $strips 1 0] - [lindex $strips 0 0]}]
set reach [expr {[lindex $strips 0 2] + 0.06}]
set padc [lindex [dict get $::shape($cell) top] 0 1]
set padin [expr {$padc - 0.115}]
set padout [expr {$padc + 0.115}]
lassign [dict get $::shape($cell) ring] ringleft ringbottom ringright ringtop

# Rows share a guard-ring edge (0.17 um), as in the RF stages; the ring's
# metal1 runs 0.03 um below that edge and 0.2 um into it
set pitch [expr {2 * $ringtop - 0.17}]
set ringmetal [expr {$ringbottom - 0.03}]
set centre [expr {([llength $rows] - 1) / 2.0}]

# Gate vias 0.33 um outside the strip ends, so that their 0.36 um pads keep
# 0.15 um from the strips and the ring's metal1
set gatevia [expr {$reach + 0.33}]

# Net of every diffusion strip in a row: groups of one device start and end
# on a source, and strips outside every group are the dummies' vss
proc strip_nets {row} {
    array set source {K nr O no A vss}
    array set drain {K d2 O do A n1}
    set nets {}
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

# Metal3 bus slots from a row's centre line, in um: d2 0.2 to 0.85 up, no
# 1.15 to 2.6 up, do 0.2 to 0.85 down, nr and the 1x sources 1.15 to 2.6
# down; a strip's via1 covers its half from 0.25 to 1.75 um, its via2 sits
# in the middle of its slot
array set slot {d2 {1 0.525} no {1 1.5} do {-1 0.525} nr {-1 1.5} vss {-1 1.5}}

foreach r {0 1 2 3 4} {
    set row [lindex $rows $r]
    set y [expr {($r - $centre) * $pitch}]
    set ry($r) $y
    place $cell 0 $y
    set nets [strip_nets $row]

    # Side of each finger's gate pad, from the generated cell
    array unset side
    foreach key {top bottom} sign {1 -1} {
        foreach contact [dict get $::shape($cell) $key] {
            set finger [expr {int(round(([lindex $contact 0] - [lindex $strips 0 0]) / $step - 0.5))}]
            set side($finger) $sign
        }
    }

    # Dummy gates: each pad is joined by a neighbouring strip's metal1, run
    # on to it, vss first, then nr
    for {set finger 0} {$finger < [llength $row]} {incr finger} {
        if {[lindex $row $finger] ne "D"} continue
        set left [lindex $nets $finger]
        set right [lindex $nets [expr {$finger + 1}]]
        set strip [expr {$left eq "vss" || ($left eq "nr" && $right ne "vss") ? $finger : $finger + 1}]
        set x [lindex $strips $strip 0]
        set s $side($finger)
        area metal1 [expr {$x - 0.115}] [expr {$y + $s * ($reach - 0.1)}] [expr {$x + 0.115}] [expr {$y + $s * $padout}]
    }

    # Dummy-region strips down to the guard ring's metal1 (vss), with one
    # block under the pads at each row end, because a pad and the ring would
    # otherwise leave a metal1 hole smaller than the kit allows
    set region {}
    for {set strip 0} {$strip <= [llength $row]} {incr strip} {
        if {[lindex $nets $strip] ne "vss" || [lsearch [lrange $row [expr {max($strip - 1, 0)}] $strip] A] >= 0} continue
        set x [lindex $strips $strip 0]
        area metal1 [expr {$x - 0.115}] [expr {$y + $ringmetal}] [expr {$x + 0.115}] [expr {$y - $reach + 0.1}]
        lappend region $x
    }
    set half [expr {[llength $region] / 2}]
    foreach {a b} [list [lindex $region 0] [lindex $region [expr {$half - 1}]] [lindex $region $half] [lindex $region end]] {
        area metal1 [expr {$a - 0.115}] [expr {$y + $ringmetal}] [expr {$b + 0.115}] [expr {$y - $padin}]
    }

    # Gate bars of each group, one on each side, with a via up to the n1 band
    set start 0
    while {$start < [llength $row]} {
        set kind [lindex $row $start]
        set last $start
        while {$last + 1 < [llength $row] && [lindex $row [expr {$last + 1}]] eq $kind} { incr last }
        if {$kind ne "D"} {
            foreach s {1 -1} {
                set xs {}
                for {set finger $start} {$finger <= $last} {incr finger} {
                    if {$side($finger) == $s} { lappend xs [expr {[lindex $strips $finger 0] + $step / 2}] }
                }
                area metal1 [expr {[lindex $xs 0] - 0.145}] [expr {$y + $s * $padin}] [expr {[lindex $xs end] + 0.145}] [expr {$y + $s * $padout}]
                via 1 2 [lindex $xs [expr {[llength $xs] / 2}]] [expr {$y + $s * $gatevia}]
            }
        }
        set start [expr {$last + 1}]
    }

    # Sources and drains: via1 on the strip's half under its bus, via2 on the bus
    for {set strip 0} {$strip <= [llength $row]} {incr strip} {
        set net [lindex $nets $strip]
        set left [expr {$strip > 0 ? [lindex $row [expr {$strip - 1}]] : "D"}]
        set right [expr {$strip < [llength $row] ? [lindex $row $strip] : "D"}]
        if {$net eq "n1" || ($left eq "D" && $right eq "D")} continue
        set x [lindex $strips $strip 0]
        lassign $slot($net) s offset
        via 1 2 $x [expr {$y + $s * 1.0}] 0.26 1.5
        if {$net eq "vss"} {
            # Two via2 cuts on a 1x source, whose metal2 runs on to 0.14 um from the n1 band
            via 2 3 $x [expr {$y - $gatevia + 0.745}] 0.28 0.68 0.04 0.085
        } else {
            via 2 3 $x [expr {$y + $s * $offset}] 0.28 0.28 0.04 0.1
        }
    }

    # 1x drain strip on both of its gate pads, which makes the diode
    for {set strip 0} {$strip <= [llength $row]} {incr strip} {
        if {[lindex $nets $strip] ne "n1"} continue
        set x [lindex $strips $strip 0]
        area metal1 [expr {$x - 0.115}] [expr {$y - $padout}] [expr {$x + 0.115}] [expr {$y + $padout}]
    }
}

# Array edges, at least those of today's 40-finger rows, which the straps
# below and beside the array are placed from
set west [expr {min($ringleft, -10.255)}]
set east [expr {max($ringright, 10.255)}]

# Columns left of the array, from its ring outward: the 0.6 um n1 riser,
# the 0.8 um do and d2 collectors 1.4 um apart, RC (2.85 um wide) and the
# iref port, each 0.3 um or more clear of the next. The cascode and mirror
# rows start 0.045 um left of the array's ring edge.
set n1x [expr {$west - 0.545}]
set collect(do) [expr {$west - 1.345}]
set collect(d2) [expr {$west - 2.745}]
set xrc [expr {$west - 5.345}]
set edge [expr {$west - 7.345}]
set rowstart [expr {$west - 0.045}]

# Columns at the right: the 0.6 um dp and pg risers of metal3 either side
# of the array's ring edge, 0.3 um apart, then the 1.2 um vss spine of
# metal4 and, 1.5 um beyond it, the small devices
set xdp [expr {$east - 0.555}]
set xpg [expr {$east + 0.345}]
set spine [expr {$east + 1.245}]
set xsmall [expr {$spine + 1.5}]
set first [expr {[lindex $strips 0 0] - 0.2}]
set last [expr {[lindex $strips end 0] + 0.2}]

# Buses on metal3 along each row; row 3 gives the middle of its nr slot to
# the 1x sources, 0.3 um clear of the nr bus either side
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

# n1 on metal2 bands over the gate vias and shared ring edges, joined by a
# 0.6 um riser at the left
set bottom [expr {$ry(0) - $gatevia - 0.18}]
set upper [expr {$ry(4) + $gatevia + 0.18}]
area metal2 $n1x $bottom $last [expr {$ry(0) - $gatevia + 0.18}]
foreach r {0 1 2 3} {
    area metal2 $n1x [expr {$ry($r) + $gatevia - 0.18}] $last [expr {$ry([expr {$r + 1}]) - $gatevia + 0.18}]
}
area metal2 $n1x [expr {$ry(4) + $gatevia - 0.18}] $last $upper
area metal2 $n1x $bottom [expr {$n1x + 0.6}] $upper

# d2 and do collectors, 0.8 um of metal4 at the left
foreach net {d2 do} offset {0.525 -0.525} {
    set x $collect($net)
    area metal4 [expr {$x - 0.4}] [expr {$ry(0) + $offset - 0.35}] [expr {$x + 0.4}] [expr {$ry(4) + 0.9}]
    foreach r {0 1 2 3 4} {
        via 3 4 $x [expr {$ry($r) + $offset}] 0.32 0.32
    }
}

# nr and no straps, 1.2 um of metal4 across the rows with four via3 cuts
# on each row's bus. The nr strap at -2.1 and the no strap at -6.3 go on
# down to R1A and ROA; the vss strap of the 1x sources takes -1.2 to 1.8.
# The outer straps sit 0.9 um inside the outer strips and must keep 0.3 um
# from the strap at -6.3.
set outer [expr {[lindex $strips end 0] - 0.9}]
if {$outer < 7.8} {
    error "core rows of $width fingers are too narrow for the straps below them"
}
set taps [list [expr {-$outer}] nr -6.3 no -2.1 nr 2.7 no [expr {(2.7 + $outer) / 2}] nr $outer no]
foreach {x net} $taps {
    set offset [expr {$net eq "nr" ? -1.875 : 1.875}]
    area metal4 [expr {$x - 0.6}] [expr {$ry(0) - 2.6}] [expr {$x + 0.6}] [expr {$ry(4) + 2.6}]
    foreach r {0 1 2 3 4} {
        via 3 4 $x [expr {$ry($r) + $offset}] 0.8 1.0
    }
}

# 1x sources up to the vss strap
via 3 4 0 [expr {$ry(2) - 1.875}] 1.4 1.0

# Core resistors 2.8 um below the array's p-well, ROA R1A R1B ROB at a
# 4.2 um pitch, under the no, nr and vss straps
set well [expr {$ry(0) + [lindex [dict get $::shape($cell) extent] 1]}]
set yres [expr {$well - 2.8 + [lindex [dict get $::shape(gersa_bias_rcore) extent] 1]}]
set resistor(ROA) {gersa_bias_rcopy -6.3}
set resistor(R1A) {gersa_bias_rcore -2.1}
set resistor(R1B) {gersa_bias_rcore 2.1}
set resistor(ROB) {gersa_bias_rcopy 6.3}
foreach name {ROA R1A R1B ROB} {
    lassign $resistor($name) rcell x
    place $rcell $x $yres
    foreach end {top bottom} {
        set head($name,$end) [terminal $rcell $x $yres $end]
    }
}

# Every resistor head takes a via stack of 2.4 by 1.6 um of cuts, within
# its 2.81 by 2.05 um of metal1
foreach name {R1A ROA} {
    lassign $head($name,top) x y
    via 1 4 $x $y 2.4 1.6
    area metal4 [expr {$x - 0.6}] [expr {$y - 0.85}] [expr {$x + 0.6}] [expr {$ry(0) - 2.0}]
}

# vss strap, 3 um of metal4, from the 1x sources down to a 1.8 um bar that
# meets the heads of R1B and ROB and the vss spine
set vsstop [expr {$well - 0.01}]
set vssbottom [expr {$vsstop - 1.8}]
area metal4 -1.2 $vssbottom 1.8 [expr {$ry(2) - 1.2}]
area metal4 -1.2 $vssbottom [expr {$spine + 0.6}] $vsstop
foreach name {R1B ROB} {
    lassign $head($name,top) x y
    via 1 4 $x $y 2.4 1.6
    area metal4 [expr {$x - 0.6}] [expr {$y - 0.85}] [expr {$x + 0.6}] $vsstop
}

# r1m: R1A and R1B bottom heads joined by 1.2 um of metal1, which starts
# 1 um inside each head's metal1
lassign $head(R1A,bottom) x1 y
lassign $head(R1B,bottom) x2 y
area metal1 [expr {$x1 + 1.0}] [expr {$y - 0.6}] [expr {$x2 - 1.0}] [expr {$y + 0.6}]

# rom: ROA and ROB bottom heads on 2 um of metal3, 0.8 um below R1's ends
set romy [expr {$yres + [lindex [dict get $::shape(gersa_bias_rcore) extent] 1] - 0.8}]
foreach name {ROA ROB} {
    lassign $head($name,bottom) x y
    via 1 3 $x $y 2.4 1.6
    area metal3 [expr {$x - 1.0}] [expr {$romy - 2.0}] [expr {$x + 1.0}] $y
}
area metal3 [lindex $head(ROA,bottom) 0] [expr {$romy - 2.0}] [lindex $head(ROB,bottom) 0] $romy

# Guard rings of the core array on to the vss bar right of R1B's drop, so
# that no ring current runs in the strap of the 1x sources: a 1 um block of
# metal1 from the ring down to a via stack midway to ROB's drop
area metal1 3.7 [expr {$vsstop - 0.7}] 4.7 [expr {$ry(0) + $ringmetal + 0.1}]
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

# A terminal's own metal2 run from a via1 at x y to a via2 on a metal3 line at yline
proc drop {x y yline} {
    via 1 2 $x $y
    area metal2 [expr {$x - 0.18}] [expr {min($y, $yline) - 0.18}] [expr {$x + 0.18}] [expr {max($y, $yline) + 0.18}]
    via 2 3 $x $yline 0.28 0.28 0.04 0.1
}

# Cascode row 0.4 um above the array's p-well: MCO, MC2, MGA and the MGB diode
set cascodes {gersa_bias_cascode gersa_bias_mc2 gersa_bias_cascode gersa_bias_diode}
set yc [expr {$ry(4) - [lindex [dict get $::shape($cell) extent] 1] + 0.4 - [lindex [dict get $::shape(gersa_bias_diode) extent] 1]}]
lassign [row_of $cascodes $rowstart 0.6] xmco xmc2 xmga xmgb
foreach ccell $cascodes x [list $xmco $xmc2 $xmga $xmgb] {
    place $ccell $x $yc
}
set cascode [dict get $::shape(gersa_bias_cascode) bottom]
set mc2 [dict get $::shape(gersa_bias_mc2) bottom]
set diode [dict get $::shape(gersa_bias_diode) strips]

# Strap heights in the cascode row, from its centre line: sources at -2.5
# and -3.5, drains at 1.5 and 2.5, gate bars raised to 4.6 so that a via at
# 4.4 clears the strips, each strap 0.7 um of metal2
set yg2 [expr {$yc + 4.4}]
foreach ccell {gersa_bias_cascode gersa_bias_mc2 gersa_bias_cascode} x [list $xmco $xmc2 $xmga] {
    set pads [dict get $::shape($ccell) top]
    set pady [expr {$yc + [lindex $pads 0 1]}]
    area metal1 [expr {$x + [lindex $pads 0 0] - 0.23}] [expr {$pady - 0.115}] [expr {$x + [lindex $pads end 0] + 0.23}] [expr {$yc + 4.6}]
}

# do: MCO sources to the do collector
foreach index {0 2 4} {
    via 1 2 [expr {$xmco + [lindex $cascode $index 0]}] [expr {$yc - 2.5}] 0.26 0.6
}
area metal2 [expr {$collect(do) - 0.4}] [expr {$yc - 2.85}] [expr {$xmco + [lindex $cascode 4 0] + 0.18}] [expr {$yc - 2.15}]
area metal4 [expr {$collect(do) - 0.4}] [expr {$ry(4) - 0.525}] [expr {$collect(do) + 0.4}] [expr {$yc - 2.15}]
via 2 4 $collect(do) [expr {$yc - 2.5}] 0.4 0.4

# d2: MC2 source to the d2 collector, under MCO
set x [expr {$xmc2 + [lindex $mc2 0 0]}]
via 1 2 $x [expr {$yc - 3.5}] 0.26 0.6
area metal2 [expr {$collect(d2) - 0.4}] [expr {$yc - 3.85}] [expr {$x + 0.18}] [expr {$yc - 3.15}]
area metal4 [expr {$collect(d2) - 0.4}] [expr {$ry(4) + 0.525}] [expr {$collect(d2) + 0.4}] [expr {$yc - 3.15}]
via 2 4 $collect(d2) [expr {$yc - 3.5}] 0.4 0.4

# iref: MCO drains to the port on the left edge
foreach index {1 3} {
    via 1 2 [expr {$xmco + [lindex $cascode $index 0]}] [expr {$yc + 1.5}] 0.26 0.6
}
area metal2 $edge [expr {$yc + 1.15}] [expr {$xmco + [lindex $cascode 3 0] + 0.18}] [expr {$yc + 1.85}]
pin iref metal2 $edge [expr {$yc + 1.15}] [expr {$edge + 0.4}] [expr {$yc + 1.85}]

# gm: MGA sources, MGB drains, and MGB's gates on bars at both pad rows
# joined by a side strap 0.14 um clear of the last strip
foreach index {0 2 4} {
    via 1 2 [expr {$xmga + [lindex $cascode $index 0]}] [expr {$yc - 3.5}] 0.26 0.6
}
for {set index 1} {$index < [llength $diode]} {incr index 2} {
    via 1 2 [expr {$xmgb + [lindex $diode $index 0]}] [expr {$yc - 3.5}] 0.26 0.6
}
area metal2 [expr {$xmga + [lindex $cascode 0 0] - 0.18}] [expr {$yc - 3.85}] [expr {$xmgb + [lindex $diode end 0]}] [expr {$yc - 3.15}]
set side0 [expr {$xmgb + [lindex $diode end 0] + 0.32}]
foreach key {top bottom} {
    set pads [dict get $::shape(gersa_bias_diode) $key]
    set pady [expr {$yc + [lindex $pads 0 1]}]
    area metal1 [expr {$xmgb + [lindex $pads 0 0] - 0.145}] [expr {$pady - 0.115}] [expr {$side0 + 0.23}] [expr {$pady + 0.115}]
}
set pads [dict get $::shape(gersa_bias_diode) bottom]
area metal1 $side0 [expr {$yc + [lindex $pads 0 1] - 0.115}] [expr {$side0 + 0.23}] [expr {$yc - [lindex $pads 0 1] + 0.115}]
set x [expr {$xmgb + [lindex $pads 2 0]}]
via 1 2 $x [expr {$yc + [lindex $pads 0 1] - 0.055}]
area metal2 [expr {$x - 0.18}] [expr {$yc + [lindex $pads 0 1] - 0.235}] [expr {$x + 0.18}] [expr {$yc - 3.5}]

# vss: MGB sources to the vss spine right of the array
for {set index 0} {$index < [llength $diode]} {incr index 2} {
    via 1 2 [expr {$xmgb + [lindex $diode $index 0]}] [expr {$yc - 2.5}] 0.26 0.6
}
area metal2 [expr {$xmgb + [lindex $diode 0 0] - 0.18}] [expr {$yc - 2.85}] [expr {$spine + 0.3}] [expr {$yc - 2.15}]
via 2 4 $spine [expr {$yc - 2.5}] 0.4 0.4

# g2: MC2 and MGA gates and MGA drains on a 0.4 um metal2 line above the gate bars
via 1 2 $xmc2 $yg2
via 1 2 $xmga $yg2
foreach index {1 3} {
    set x [expr {$xmga + [lindex $cascode $index 0]}]
    via 1 2 $x [expr {$yc + 1.5}] 0.26 0.6
    area metal2 [expr {$x - 0.18}] [expr {$yc + 1.5}] [expr {$x + 0.18}] $yg2
}
area metal2 [expr {$xmc2 - 0.18}] [expr {$yg2 - 0.2}] [expr {$spine + 0.3}] [expr {$yg2 + 0.2}]

# dp: MC2 drain on 0.6 um of metal3 to the dp riser, between MGB and the spine
set x [expr {$xmc2 + [lindex $mc2 1 0]}]
via 1 3 $x [expr {$yc + 2.5}] 0.26 0.28 0.05 0.1
area metal3 [expr {$x - 0.2}] [expr {$yc + 2.2}] [expr {$xdp + 0.3}] [expr {$yc + 2.8}]

# c1: MCO gates on 0.6 um of metal3 to the c1 riser over RC
via 1 3 $xmco $yg2
area metal3 [expr {$xrc - 0.6}] [expr {$yg2 - 0.3}] [expr {$xmco + 0.3}] [expr {$yg2 + 0.3}]

# RC left of the collectors: n1 at its bottom head, c1 at its top
place gersa_bias_rcas $xrc 0
lassign [terminal gersa_bias_rcas $xrc 0 bottom] x y
via 1 2 $x $y 2.0 1.2
area metal2 $n1x [expr {$y - 0.65}] [expr {$n1x + 0.6}] $bottom
area metal2 [expr {$x - 1.05}] [expr {$y - 0.65}] [expr {$n1x + 0.6}] [expr {$y + 0.55}]
lassign [terminal gersa_bias_rcas $xrc 0 top] x yrc
via 1 3 $x $yrc 2.0 1.2

# PMOS mirror, 1 um above the cascodes' p-well: two rows of eight 12.8 um
# fingers sharing a guard-ring edge, each drain strip two fingers of MP1 (c1)
# or MP2 (dp) in common centroid
set mirror gersa_bias_mirror
lassign [dict get $::shape($mirror) ring] mleft mbottom mright mtop
set xm [expr {$rowstart - $mleft}]
set yp1 [expr {$yc - [lindex [dict get $::shape(gersa_bias_diode) extent] 1] + 1.0 - [lindex [dict get $::shape($mirror) well] 1]}]
set yp2 [expr {$yp1 + 2 * $mtop - 0.17}]
set pstrips [dict get $::shape($mirror) bottom]
set ppads [lsearch -all -inline -index 1 -real -regexp [dict get $::shape($mirror) top] {^6\.}]
set pady [lindex $ppads 0 1]
foreach y [list $yp1 $yp2] drains {{c1 dp dp c1} {dp c1 c1 dp}} {
    place $mirror $xm $y

    # Sources down to the guard ring's metal1 (vdd), overlapping the strips' ends
    foreach index {0 2 4 6 8} {
        set x [expr {$xm + [lindex $pstrips $index 0]}]
        area metal1 [expr {$x - 0.115}] [expr {$y + $mbottom + 0.14}] [expr {$x + 0.115}] [expr {$y - 6.5}]
    }

    # Drains on a 0.8 um c1 strap 2 um above the centre line and a dp strap
    # 2 um below it, each reaching 0.34 um past the outer strips
    foreach index {1 3 5 7} net $drains {
        set x [expr {$xm + [lindex $pstrips $index 0]}]
        via 1 2 $x [expr {$y + ($net eq "c1" ? 2.0 : -2.0)}] 0.26 0.6
    }
    area metal2 [expr {$xrc - 0.6}] [expr {$y + 1.6}] [expr {$xm + 9.5}] [expr {$y + 2.4}]
    via 2 3 $xrc [expr {$y + 2.0}] 0.4 0.4
    area metal2 [expr {$xm - 9.5}] [expr {$y - 2.4}] [expr {$xdp + 0.3}] [expr {$y - 1.6}]
    via 2 3 $xdp [expr {$y - 2.0}] 0.4 0.4

    # Gates on one bar over the 1.96 um pads, out to the pg riser from a via
    # raised 0.06 um so that it clears the strips
    area metal1 [expr {$xm + [lindex $ppads 0 0] - 0.98}] [expr {$y + $pady - 0.115}] [expr {$xm + [lindex $ppads end 0] + 0.98}] [expr {$y + $pady + 0.115}]
    set x [expr {$xm + [lindex $ppads end 0]}]
    set yv [expr {$y + $pady + 0.06}]
    via 1 2 $x $yv
    area metal2 [expr {$x - 0.18}] [expr {$yv - 0.18}] [expr {$xpg + 0.3}] [expr {$yv + 0.18}]
    via 2 3 $xpg $yv 0.28 0.28 0.04 0.1
}
area metal3 [expr {$xrc - 0.6}] [expr {$yrc - 0.65}] [expr {$xrc + 0.6}] [expr {$yp2 + 2.4}]

# Start-up, power-down and feed devices right of the spine, NMOS on a vss
# rail and PMOS on the mirror's vdd rail: name, cell, left strip, right
# strip, gate. MSK and MSE share ks, and MSG and MSH share sg.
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

# The NMOS rings stand on a rail 2.44 um below the cascodes' centre line,
# the PMOS rings on the mirror's; PMOS rings 0.3 um apart so that their
# n-wells merge, NMOS rings 0.6 um apart
set yrn [expr {$yc - 2.44}]
set yrp [expr {$yp1 + $mbottom}]
foreach list {small_n small_p} rail [list $yrn $yrp] gap {0.6 0.3} {
    set cells {}
    foreach {name scell left right gate} [set $list] { lappend cells $scell }
    foreach {name scell left right gate} [set $list] x [row_of $cells $xsmall $gap] {
        set y [expr {$rail - [lindex [dict get $::shape($scell) ring] 1]}]
        place $scell $x $y
        set contacts [dict get $::shape($scell) bottom]
        set pad [lindex [lsort -real -index 1 [dict get $::shape($scell) top]] 0]
        set dev($name) [dict create \
            left [list [expr {$x + [lindex $contacts 0 0]}] [expr {$y + [lindex $contacts 0 1]}]] \
            right [list [expr {$x + [lindex $contacts 1 0]}] [expr {$y + [lindex $contacts 1 1]}]] \
            gate [list [expr {$x + [lindex $pad 0]}] [expr {$y + [lindex $pad 1]}]]]
        set rowend($list) [expr {$x + [lindex [dict get $::shape($scell) ring] 2]}]
    }
}

# Metal3 lines of the small rows, 0.5 um tall at a 0.85 um pitch: below the
# NMOS row for its strips, between the rows for NMOS gates and PMOS drains,
# above the PMOS row for its gates. The n1 line below is the core's top n1
# band, the g2 line between is the cascodes' g2 line.
array set line [list \
    below,pg [expr {$yrn - 0.8}] below,x [expr {$yrn - 2.5}] below,n1 [expr {$ry(4) + $gatevia}] \
    below,pdb [expr {$yrn - 4.6}] below,vdd [expr {$yrn - 5.45}] below,g2 [expr {$yrn - 6.3}] \
    middle,dp [expr {$yrn + 3.0}] middle,n1 [expr {$yrn + 4.0}] middle,x [expr {$yrn + 4.85}] \
    middle,pdb [expr {$yrn + 5.7}] middle,g2 $yg2 middle,power_down [expr {$yrn + 7.7}] \
    middle,pg [expr {$yrn + 8.55}] \
    above,power_down [expr {$yrp + 5.43}] above,pdb [expr {$yrp + 6.28}] above,pg [expr {$yrp + 7.13}]]

# Jumpers, 0.6 um of metal4 at a 1 um pitch right of the rows, join each
# net's lines
set jumpers {pg x pdb power_down g2 vdd n1}
set xj [expr {max($rowend(small_n), $rowend(small_p)) + 1.0}]
foreach net $jumpers {
    set jump($net) $xj
    set xj [expr {$xj + 1.0}]
}
set outside [expr {$xj - 0.1}]

# Rails: vss, 0.7 um of metal1 under the NMOS row, to the spine; vdd from
# the mirror along the PMOS row to the port
set bottomedge [expr {$romy - 2.0}]
area metal1 [expr {$spine - 0.6}] [expr {$yrn - 0.5}] $rowend(small_n) [expr {$yrn + 0.2}]
area metal4 [expr {$spine - 0.6}] $bottomedge [expr {$spine + 0.6}] [expr {$yrn + 0.2}]
via 1 4 $spine [expr {$yrn - 0.15}] 0.6 0.3
area metal1 [expr {$xm + $mleft + 0.11}] [expr {$yrp - 0.5}] $outside [expr {$yrp + 0.2}]

# Each small device: supply strips on to the rail, other strips down (NMOS)
# or up (PMOS) to their lines, gates to theirs. MSG's vdd strip reaches the
# vdd line below its row.
foreach {list strips gates} {small_n below middle small_p middle above} {
    foreach {name scell left right gate} [set $list] {
        set d $dev($name)
        set rail [expr {$list eq "small_n" ? $yrn : $yrp}]
        foreach end {left right} net [list $left $right] {
            lassign [dict get $d $end] x y
            if {$net eq "vss" || ($net eq "vdd" && $list eq "small_p")} {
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

# ks and sg: strips of neighbouring devices joined by 0.3 um of metal1 across their ring edges
foreach {a b} {MSK MSE MSG MSH} {
    lassign [dict get $dev($a) right] x1 y
    lassign [dict get $dev($b) left] x2 y
    area metal1 [expr {$x1 - 0.115}] [expr {$y - 0.15}] [expr {$x2 + 0.115}] [expr {$y + 0.15}]
}

# Lines, each from its leftmost terminal to its jumper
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
foreach net $jumpers {
    set ys {}
    foreach key [array names line *,$net] { lappend ys $line($key) }
    if {$net eq "vdd"} { lappend ys [expr {$yrp - 0.15}] }
    set x $jump($net)
    area metal4 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    foreach y $ys {
        if {$net eq "vdd" && $y > $yrn} {
            via 1 4 $x $y 0.4 0.4
        } else {
            via 3 4 $x $y 0.32 0.32
        }
    }
}

# Risers, 0.6 um of metal3: dp from MC2 up to the mirror's dp straps and
# down to its line; pg from the mirror gates down to its line. n1 and g2
# reach the lines right of the spine on metal2.
area metal3 [expr {$xdp - 0.3}] [expr {$line(middle,dp) - 0.25}] [expr {$xdp + 0.3}] [expr {$yp2 - 1.6}]
area metal3 [expr {$xpg - 0.3}] [expr {$line(middle,pg) - 0.25}] [expr {$xpg + 0.3}] [expr {$yp2 + $pady + 0.36}]
area metal2 $last [expr {$line(below,n1) - 0.18}] [expr {$spine + 0.3}] [expr {$line(below,n1) + 0.18}]
via 2 3 $spine $line(below,n1) 0.28 0.28 0.04 0.1
via 2 3 $spine $line(middle,g2) 0.28 0.28 0.04 0.1

# Ports on the cell edge
pin vss metal4 [expr {$spine - 0.6}] $bottomedge [expr {$spine + 0.6}] [expr {$bottomedge + 0.5}]
pin vdd metal1 [expr {$outside - 0.4}] [expr {$yrp - 0.5}] $outside [expr {$yrp + 0.2}]
area metal3 $jump(power_down) [expr {$line(above,power_down) - 0.25}] $outside [expr {$line(above,power_down) + 0.25}]
pin power_down metal3 [expr {$outside - 0.4}] [expr {$line(above,power_down) - 0.25}] $outside [expr {$line(above,power_down) + 0.25}]

finish gersa_bias
quit -noprompt
