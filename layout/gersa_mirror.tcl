# GERSA bias mirror layout

set here [file dirname [file normalize [info script]]]

source [file join $here draw.tcl]
begin gersa_mirror

# Replica fingers of each stage, 1:40 of its 40 and 120 RF fingers
array set replicas {1 1 2 3}

# Dummy gates on each side of the replica fingers, enough that the outer replica
# finger's 1/(sa + l/2) + 1/(sb + l/2) is within 0.04 per um of its RF array's mean
array set dummies {1 8 2 16}

# Filter MIM units of each stage, in columns of two
array set filters {1 2 2 4}

# Kit devices
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set poly sky130_fd_pr__res_high_po_0p69
foreach stage {1 2} {
    set fingers [expr {2 * $replicas($stage) + 2 * $dummies($stage)}]
    device gersa_mirror_replica$stage $nfet [list w 4 l 0.15 nf $fingers viagb 100]
    device gersa_mirror_cf$stage sky130_fd_pr__cap_mim_m3_1 [list w 22 l 22 nx [expr {$filters($stage) / 2}] ny 2]
}
foreach {name type params} [list \
    bias $nfet {w 4 l 0.15 nf 6}  nfast $nfet {w 8 l 0.15 nf 6}  nenable $nfet {w 8 l 0.15 nf 12} \
    n1 $nfet {w 1 l 0.15 nf 1}  n042 $nfet {w 0.42 l 0.15 nf 1} \
    pfast $pfet {w 16 l 0.15 nf 6}  penable $pfet {w 16 l 0.15 nf 12}  pboost $pfet {w 8 l 0.15 nf 2} \
    p8 $pfet {w 8 l 0.15 nf 1}  p1 $pfet {w 1 l 0.15 nf 1}  p084 $pfet {w 0.84 l 0.15 nf 1} \
    pd $pfet {w 12.8 l 0.5 nf 1}  pr $pfet {w 6.9 l 0.5 nf 1}  pc $pfet {w 8 l 0.5 nf 1} \
    rc1 $poly {w 0.69 l 30.7}  rc2 $poly {w 0.69 l 46}  rb1 $poly {w 0.69 l 31}  rb2 $poly {w 0.69 l 46.35} \
    rf sky130_fd_pr__res_high_po_0p35 {w 0.35 l 0.8}] {
    device gersa_mirror_$name $type [dict merge $params {viagb 100}]
}

# Metal sizes below: strips and contact rows are 0.23 um of metal1 and gate
# contacts 0.29 um, a via1 pad is 0.36 um, a metal3 strap 0.4 um and a metal4
# bar 0.52 um like the MIM generator's own stubs. A ring's bottom metal1 is
# centred 0.085 um above the ring's edge.

# Paint a bar from x1 to x2 centred on y, h high, and a post from y1 to y2 centred on x, w wide
proc bar {layer x1 x2 y h} {
    area $layer [expr {min($x1, $x2)}] [expr {$y - $h / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $h / 2.0}]
}
proc post {layer x y1 y2 w} {
    area $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}]
}

# Place a cell by its ring's left edge, and give back its right edge
proc put {key cell x y} {
    # A cell with no ring reads back an empty box at 1e9
    set box [dict get $::shape($cell) ring]
    if {[lindex $box 0] > 1e8} { set box [dict get $::shape($cell) extent] }
    lassign $box x1 y1 x2 y2
    set cx [expr {$x - $x1}]
    place $cell $cx $y
    set ::at($key) [list $cell $cx $y]
    return [expr {$cx + $x2}]
}

proc at {key kind {index 0}} {
    lassign $::at($key) cell cx cy
    terminal $cell $cx $cy $kind $index
}

proc x {key index} { lindex [at $key strips $index] 0 }

# Gate contact of finger i from the left; below l = 0.26 they alternate bottom and top
proc gate {key i} {
    lassign $::at($key) cell cx cy
    set pads [lsort -real -index 0 [concat [dict get $::shape($cell) top] [dict get $::shape($cell) bottom]]]
    lassign [lindex $pads $i] x y
    list [expr {$cx + $x}] [expr {$cy + $y}]
}

# Metal2 lane over some strips, dy above the centre line, out to every x in reach
proc lane {key dy strips {reach {}}} {
    lassign $::at($key) cell cx cy
    set y [expr {$cy + $dy}]
    foreach index $strips {
        lappend reach [x $key $index]
        # 0.03 um of growth across, because the strips are 0.48 um apart
        via 1 2 [lindex $reach end] $y 0 0 0.03 0.05
    }
    bar metal2 [expr {[tcl::mathfunc::min {*}$reach] - 0.16}] [expr {[tcl::mathfunc::max {*}$reach] + 0.16}] $y 0.36
    return $y
}

# Metal3 strap at x from y1 to y2, with a via onto the metal2 below at each tap
proc strap {x y1 y2 {taps {}}} {
    post metal3 $x [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] 0.4
    foreach y $taps { via 2 3 $x $y }
}

# Metal1 riser from a gate contact at x y up to a metal2 bus at height bus
proc riser {x y bus} {
    post metal1 $x $y [expr {$bus + 0.18}] 0.29
    via 1 2 $x $bus
}

# Metal1 frame joining every gate of a one-net device
proc frame {key} {
    lassign $::at($key) cell cx cy
    set left [expr {[x $key 0] - 0.55}]
    set right [expr {[x $key end] + 0.55}]
    set top [expr {$cy + [lindex [dict get $::shape($cell) top] 0 1]}]
    set bottom [expr {$cy + [lindex [dict get $::shape($cell) bottom] 0 1]}]
    foreach y [list $top $bottom] { bar metal1 $left $right $y 0.23 }
    # Side bars 0.16 um clear of the outer strips' vias
    foreach x [list [expr {$left + 0.115}] [expr {$right - 0.115}]] {
        post metal1 $x [expr {$bottom - 0.115}] [expr {$top + 0.115}] 0.23
    }
    return $top
}

# Tie a ring's bottom metal1 at its middle down to a metal2 rail at height rail
proc tie {key rail} {
    lassign [at $key ring] x1 y1 x2
    set x [expr {($x1 + $x2) / 2.0}]
    via 1 2 $x [expr {$y1 + 0.085}]
    post metal2 $x [expr {$rail - 0.18}] [expr {$y1 + 0.265}] 0.36
}

# One-finger device of 1 um or less: source and ring to the rail, gate to its bus,
# drain on the side -1 (left) or 1 (right) with a via stack up to metal level to
proc small {key side bus rail to} {
    lassign $::at($key) cell cx cy
    set ring [expr {$cy + [lindex [dict get $::shape($cell) ring] 1]}]
    set drain [expr {$cx + $side * 0.72}]
    set source [expr {$cx - $side * 0.72}]
    # The tabs sit 0.5 um out from the strips, clear of the gate contacts
    bar metal1 [expr {$drain + $side * 0.115}] [expr {$cx + $side * 0.105}] $cy 0.23
    bar metal1 [expr {$source - $side * 0.115}] [expr {$cx - $side * 0.105}] $cy 0.23
    post metal1 $source $ring $cy 0.23
    via 1 $to $drain $cy
    # Metal3 grown to its least area
    if {$to > 3} { bar metal3 [expr {$drain - 0.25}] [expr {$drain + 0.25}] $cy 0.5 }
    post metal1 $cx [expr {$rail - 0.18}] [expr {$ring + 0.085}] 0.23
    via 1 2 $cx $rail

    # Grow the unused lower gate contact to the least metal1 area
    lassign [at $key bottom] gx gy
    post metal1 $gx [expr {$gy - 0.2}] [expr {$gy + 0.115}] 0.29

    # Above, a riser; below, a metal3 drop from a via 0.12 um out from the contact, clear of the strip ends
    lassign [at $key top] gx gy
    if {$bus ne "" && $bus > $cy} {
        riser $gx $gy $bus
    } elseif {$bus ne ""} {
        set gy [expr {$gy + 0.12}]
        post metal1 $gx [expr {$gy - 0.235}] [expr {$gy + 0.18}] 0.29
        via 1 3 $gx $gy
        strap $gx $bus $gy [list $bus]
    }
    return $drain
}

# Tie a diode's gate contact to the end of the strip beside it
proc diode {key strip finger} {
    set xs [x $key $strip]
    lassign [gate $key $finger] xg yg
    # The strip's contact ends 0.335 um short of the gate contact row
    set sign [expr {$yg > 0 ? 1 : -1}]
    post metal1 $xs [expr {$yg - $sign * 0.335}] [expr {$yg + $sign * 0.115}] 0.23
    bar metal1 [expr {min($xs, $xg) - 0.145}] [expr {max($xs, $xg) + 0.145}] $yg 0.23
}

# Dummy strips s1 to s2 and gates g1 to g2 tied to the ring
proc slab {key s1 s2 g1 g2} {
    lassign $::at($key) cell cx cy
    set row [lindex [dict get $::shape($cell) top] 0 1]
    set ring [expr {$cy + [lindex [dict get $::shape($cell) ring] 1]}]
    for {set strip $s1} {$strip <= $s2} {incr strip} {
        post metal1 [x $key $strip] $ring [expr {$cy + $row + 0.115}] 0.23
    }
    set x1 [expr {min([x $key $s1] - 0.115, [lindex [gate $key $g1] 0] - 0.145)}]
    set x2 [expr {max([x $key $s2] + 0.115, [lindex [gate $key $g2] 0] + 0.145)}]
    # The lower bar reaches down to the ring, so that it leaves no small holes
    area metal1 $x1 $ring $x2 [expr {$cy - $row + 0.115}]
    bar metal1 $x1 $x2 [expr {$cy + $row}] 0.23
}

load gersa_mirror
select top cell

# Lower rows: NMOS lanes 0.7 um apart about 0, the vss rail 1.1 um below the 8 um
# rings, buses and rails 0.7 um apart, the small row and its buses, the MIM band
array set rail {vss -6.0 control 7.0 small 7.7}
array set bus {fast_charge 5.6 stage_enable 6.3 power_down 11.5 seb 12.3 none {}}
set small 9.6
set band 13.5
# Rings stand 1.6 um apart
set gap 1.6

# Control column 2 um in, past the vdd strap: inverters and MDU in the small row,
# each output joined between its two halves
set x 2.0
foreach {key cell side input supply to} {
    MDU p1 -1 none control 3  MIpdbp p084 1 power_down control 2
    MIpdbn n042 -1 power_down small 2  MIfcbn n042 1 fast_charge small 2
    MIfcbp p084 -1 fast_charge control 2  MIsebp p084 1 stage_enable control 2
    MIsebn n042 -1 stage_enable small 2
} {
    set right [put $key gersa_mirror_$cell $x $small]
    set drain($key) [small $key $side $bus($input) $rail($supply) $to]
    # Rings 0.6 um apart, or 3.2 um from a well edge to the next NMOS ring
    set x [expr {$right + ($key in {MIpdbp MIsebp} ? 2 * $gap : 0.6)}]
}
foreach {p n} {MIpdbp MIpdbn MIfcbn MIfcbp MIsebp MIsebn} {
    bar metal2 [expr {$drain($p) - 0.18}] [expr {$drain($n) + 0.18}] $small 0.36
    set middle([string range $p 2 4]) [expr {($drain($p) + $drain($n)) / 2.0}]
}
# Two n-well islands
foreach {first second} {MDU MIpdbp MIfcbp MIsebp} {
    area nwell {*}[lrange [at $first well] 0 1] {*}[lrange [at $second well] 2 3]
}

# MDU's gate from the pdb link over the top of MIpdbp
lassign [at MDU top] gx gy
set gy [expr {$gy + 0.12}]
via 1 2 $gx $gy
bar metal2 [expr {$gx - 0.18}] [expr {$middle(pdb) + 0.18}] $gy 0.36
post metal2 $middle(pdb) $small [expr {$gy + 0.18}] 0.36

# Upper rows: switches 2.4 um over the band past their vdd rail, buses 0.9 um over
# their rings, then the sources' strips in line over a vdd rail 0.7 um below the longest
set top $band
foreach {cell kind} {rb2 ring rc2 ring cf2 extent} {
    lassign [dict get $shape(gersa_mirror_$cell) $kind] - y1 - y2
    set top [expr {max($top, $band + $y2 - $y1)}]
}
set rail(switches) [expr {$top + 1.2}]
set row [expr {$rail(switches) + 1.2 - [lindex [dict get $shape(gersa_mirror_penable) ring] 1]}]
set bus(fcb) [expr {$row + 9.8}]
set bus(seb_top) [expr {$row + 10.6}]
set rail(sources) [expr {$bus(seb_top) + 1.0}]
# The longest unit's ring ends 13.66 um below its strips' tops
set sources [expr {$rail(sources) + 14.4}]
# Top edge past the gate bar and the rings
set edge [expr {$sources + 2.0}]
set column $x

# Stage columns: vss strap, bias fingers under their resistors, four straps, then
# the replica, the fast-charge switch, RF and the enable switch under the MIMs
set left [expr {$x + 1.0}]
foreach stage {1 2} {
    set R $replicas($stage)
    set N $dummies($stage)
    # vss strap 0.5 um in, the devices 1 um past it
    set vss($stage) [expr {$left + 0.5}]

    # Boost resistors on both sides of the cascode-bias resistor, rings 0.4 um apart
    set x [expr {$left + 1.5}]
    set tops {}
    foreach index {0 1 2 3 4} cell [list rb$stage rb$stage rc$stage rb$stage rb$stage] {
        lassign [dict get $shape(gersa_mirror_$cell) ring] - y1 - y2
        set x [expr {[put R$stage$index gersa_mirror_$cell $x [expr {$band - $y1}]] + 0.4}]
        lappend tops [expr {$band - $y1 + $y2}]
    }
    set resistors $x

    # Bias fingers MCd, MCtn and the four MCe on strips k vb_cas vbb kb vbb kb vbb
    set right [put B$stage gersa_mirror_bias [expr {$left + 1.5}] 0]
    foreach {strip finger} {1 0 2 2 4 3 4 4 6 5} { diode B$stage $strip $finger }
    riser {*}[gate B$stage 1] $bus(fast_charge)

    # Straps between the resistors and the MIMs, 0.6 um clear of the rings and 0.8 um apart
    set zone [expr {max($right, $resistors) + 0.6}]
    foreach net {vbb vb_cas r vb_cs} {
        set strap($net$stage) $zone
        set zone [expr {$zone + 0.8}]
    }

    # Replica: dummies, R common-source fingers (gate r), R cascode fingers (gate vb_cas), dummies
    set x [put Q$stage gersa_mirror_replica$stage [expr {$zone + 0.6}] 0]
    set last [expr {2 * $N + 2 * $R}]
    slab Q$stage 0 [expr {$N - 1}] 0 [expr {$N - 1}]
    slab Q$stage [expr {$N + 2 * $R + 1}] $last [expr {$N + 2 * $R}] [expr {$last - 1}]
    set ground [expr {$N - 1}]
    set between {}
    set drains {}
    for {set k 0} {$k <= $R} {incr k} {
        if {($R - $k) % 2} { lappend ground [expr {$N + $k}] } else { lappend between [expr {$N + $k}] }
        if {$k % 2} { lappend drains [expr {$N + $R + $k}] } elseif {$k} { lappend between [expr {$N + $R + $k}] }
    }
    lane Q$stage 1.4 $ground
    lane Q$stage 0 $between
    # Joiners 0.6 um outside the outer working gates, clear of their vias
    set joiner(r) [expr {[lindex [gate Q$stage $N] 0] - 0.6}]
    set joiner(vb_cas) [expr {[lindex [gate Q$stage [expr {$N + 2 * $R - 1}]] 0] + 0.6}]
    set y(r) [lane Q$stage -1.4 $drains [list $joiner(r) $strap(r$stage)]]

    # Working gates to their joiners: metal2 along each contact row, metal3 across
    foreach net {r vb_cas} first [list $N [expr {$N + $R}]] {
        set rows [expr {$net eq "r" ? $y(r) : 0.7}]
        for {set finger $first} {$finger < $first + $R} {incr finger} {
            lassign [gate Q$stage $finger] gx gy
            # Vias 0.025 um out from the contacts, clear of the strip ends
            set gy [expr {$gy + ($gy > 0 ? 0.025 : -0.025)}]
            via 1 2 $gx $gy 0 0 0.05 0
            bar metal2 [expr {min($gx, $joiner($net)) - 0.18}] [expr {max($gx, $joiner($net)) + 0.18}] $gy 0.26
            lappend rows $gy
        }
        set rows [lsort -unique -real $rows]
        strap $joiner($net) [lindex $rows 0] [lindex $rows end] $rows
    }

    # Bias lanes: k to the middle resistor, kb to the boost resistors, vbb and vb_cas to their straps
    set nominal [lindex [at R${stage}2 bottom] 0]
    lane B$stage -1.4 {0} [list $nominal]
    lane B$stage -0.7 {3 5}
    lane B$stage 0 {2 4 6} [list $strap(vbb$stage)]
    lane B$stage 0.7 {1} [list $strap(vb_cas$stage) $joiner(vb_cas)]

    # Resistor heads: the boost ones' lower heads on a kb bar 1 um into them, the
    # nominal one's on k 0.9 um above that bar, every upper head on a vss bar 1 um into it
    set low [expr {$band + 1.0}]
    set k [expr {$band + 1.9}]
    via 1 3 $nominal $k
    strap $nominal -1.4 $k {-1.4}
    foreach index {0 1 3 4} { via 1 2 [lindex [at R$stage$index bottom] 0] $low }
    bar metal2 [expr {[lindex [at R${stage}0 bottom] 0] - 0.18}] [expr {[lindex [at R${stage}4 bottom] 0] + 0.18}] $low 0.36
    strap [x B$stage 4] -0.7 $low [list -0.7 $low]
    set high [expr {[tcl::mathfunc::min {*}$tops] - 1.0}]
    foreach index {0 1 2 3 4} { via 1 2 [lindex [at R$stage$index top] 0] $high }

    # Fast-charge switch MFn, filter resistor RF and enable switch MEn
    set x [put F$stage gersa_mirror_nfast [expr {$x + $gap}] 0]
    riser [lindex [at F$stage top] 0] [frame F$stage] $bus(fast_charge)
    lane F$stage -1.4 {0 2 4 6} [list [x Q$stage [lindex $drains end]]]
    lane F$stage 1.4 {1 3 5}
    set x [put RF$stage gersa_mirror_rf [expr {$x + $gap}] 0]
    set rx [lindex [at RF$stage top] 0]
    foreach height {-1.4 1.4} { via 1 2 $rx $height }
    bar metal2 [x F$stage 6] $rx -1.4 0.36
    set x [put E$stage gersa_mirror_nenable [expr {$x + $gap}] 0]
    riser [lindex [at E$stage top] 0] [frame E$stage] $bus(stage_enable)
    lane E$stage 1.4 {0 2 4 6 8 10 12} [list [x F$stage 1]]
    lane E$stage -0.7 {1 3 5 7 9 11} [list $strap(vb_cs$stage)]
    set nrow $x
    foreach net {vbb vb_cas r vb_cs} height {0 0.7 -1.4 -0.7} { via 2 3 $strap($net$stage) $height }
    foreach key [list B$stage Q$stage F$stage RF$stage E$stage] { tie $key $rail(vss) }

    # Pull-downs and MEd in the small row, each dropped onto its net's lane
    set fnet [x E$stage 1]
    foreach {key centre side input to lane} [list \
        Zvbcas$stage [x Q$stage [expr {$N / 2}]] -1 power_down 3 0.7 \
        Zr$stage [x Q$stage [expr {$N + 2 * $R + $N / 2}]] -1 power_down 3 $y(r) \
        Zf$stage [expr {$fnet - 0.72}] 1 power_down 4 {} \
        Zvbcs$stage [x E$stage 10] -1 power_down 3 -0.7 \
        Ed$stage [expr {[x E$stage 10] + 2.4}] -1 seb 2 {}] {
        set cell [expr {$input eq "seb" ? "gersa_mirror_n1" : "gersa_mirror_n042"}]
        put $key $cell [expr {$centre + [lindex [dict get $shape($cell) ring] 0]}] $small
        set drain($key) [small $key $side $bus($input) $rail(small) $to]
        if {$lane ne ""} { strap $drain($key) $lane $small [list $lane] }
    }
    bar metal2 [expr {$drain(Zvbcs$stage) - 0.18}] [expr {$drain(Ed$stage) + 0.18}] $small 0.36

    # Filter MIMs 2 um after the straps, on the band
    set y1 [lindex [dict get $shape(gersa_mirror_cf$stage) extent] 1]
    put C$stage gersa_mirror_cf$stage [expr {$strap(vb_cs$stage) + 2.0}] [expr {$band - $y1}]
    lassign [at C$stage extent] mx1 my1 mx2 my2
    lassign [at C$stage plate] px1 - px2

    # The generator joins a MIM array's rows but not its columns. f rises on metal4
    # to a bar 0.6 um below the array, 0.34 um clear of the bottom plates' metal4,
    # which meets each column's own stub 10.8 um into its 21.6 um top plate.
    set pitch [expr {$filters($stage) > 2 ? ($px2 - $px1 - 21.6) / ($filters($stage) / 2 - 1) : 0}]
    set stubs {}
    for {set count 0} {$count < $filters($stage) / 2} {incr count} {
        lappend stubs [expr {$px1 + 10.8 + $count * $pitch}]
    }
    set fplate [lindex $stubs 0]
    via 2 4 $fnet 1.4 0.4 0.4
    set jog [expr {$my1 - 0.6}]
    post metal4 $fnet 1.4 [expr {$jog + 0.26}] 0.52
    bar metal4 [expr {min($fnet, $fplate) - 0.26}] [expr {max($fnet, [lindex $stubs end]) + 0.26}] $jog 0.52
    foreach stub $stubs { post metal4 $stub [expr {$jog - 0.26}] [expr {$my1 + 0.1}] 0.52 }

    # vss: bottom plates on a 0.44 um metal3 bar and a 0.9 um strip up the left
    # edge, to the metal2 bar on the resistors' upper heads and the strap
    set by1 [lindex [at C$stage bottomplate] 1]
    area metal3 $mx1 [expr {$by1 - 0.3}] $mx2 [expr {$by1 + 0.14}]
    area metal3 [expr {$mx1 - 0.8}] [expr {$by1 - 0.3}] [expr {$mx1 + 0.1}] [expr {max($high, $my2) + 0.3}]
    via 2 3 [expr {$mx1 - 0.4}] $high
    bar metal2 [expr {$vss($stage) - 0.2}] [expr {$mx1 - 0.2}] $high 0.36
    strap $vss($stage) $rail(vss) $high [list $rail(vss) $rail(small) $high]

    # PMOS halves: MCs and MCtp over the resistors, MFp and MEp over the MIMs,
    # lanes 0.7 um apart as in the NMOS row
    set x [put S$stage gersa_mirror_pboost [expr {$left + 1.5}] $row]
    riser [lindex [at S$stage top] 0] [frame S$stage] $bus(fcb)
    set boost($stage) [lane S$stage -2.1 {0 2}]
    lane S$stage -1.4 {1} [list $strap(vbb$stage)]
    set x [put T$stage gersa_mirror_p8 [expr {$x + $gap}] $row]
    riser {*}[at T$stage top] $bus(fcb)
    lassign [at T$stage bottom] gx gy
    bar metal1 [expr {$gx - 0.2}] [expr {$gx + 0.2}] $gy 0.23
    lane T$stage -0.7 {0} [list $strap(vb_cas$stage)]
    lane T$stage -1.4 {1} [list [x S$stage 1]]
    set x [put PF$stage gersa_mirror_pfast $mx1 $row]
    riser [lindex [at PF$stage top] 0] [frame PF$stage] $bus(fcb)
    lane PF$stage 0 {0 2 4 6} [list $strap(r$stage)]
    lane PF$stage 0.7 {1 3 5}
    set x [put PE$stage gersa_mirror_penable [expr {$x + $gap}] $row]
    riser [lindex [at PE$stage top] 0] [frame PE$stage] $bus(seb_top)
    lane PE$stage 0.7 {0 2 4 6 8 10 12} [list [x PF$stage 5] $fplate]
    lane PE$stage 1.4 {1 3 5 7 9 11} [list $strap(vb_cs$stage)]
    via 2 4 $fplate [expr {$row + 0.7}] 0.4 0.4
    post metal4 $fplate [expr {$my2 - 0.1}] [expr {$row + 0.7}] 0.52
    foreach key [list S$stage T$stage PF$stage PE$stage] { tie $key $rail(switches) }
    area nwell [lindex [at S$stage well] 0] {*}[lrange [at PE$stage well] 1 3]
    set bs($stage) [x S$stage 0]

    # The next column starts past this one's widest row
    set left [expr {max($mx2, $x, $nrow, [lindex [at Ed$stage ring] 2]) + 2 * $gap}]
}
set right [expr {$left - 2 * $gap}]

# Current sources, common-centroid about the middle driver unit, each drain on
# its own lane 0.8 um below the last
set half {F G F G F G F G D E A C B C A C B C C}
array set source {A {pd iref} B {pr r1} C {pr r2} D {pc vb_cas1} E {pc vb_cas2} F {pc bs1} G {pc bs2}}
set index 0
foreach net {vdd iref r1 r2 vb_cas1 vb_cas2 bs1 bs2} {
    set y($net) [expr {$sources - 0.4 - 0.8 * $index}]
    set reach($net) {}
    incr index
}
set x $column
set low {}
set high {}
set index 0
foreach letter [concat $half C [lreverse $half]] {
    lassign $source($letter) cell net
    set y2 [lindex [dict get $shape(gersa_mirror_$cell) strips] 0 2]
    # Units 0.5 um apart, their rings' wells merging
    set x [expr {[put U$index gersa_mirror_$cell $x [expr {$sources - $y2}]] + 0.5}]
    foreach strip {0 1} lane [list vdd $net] {
        via 1 2 [x U$index $strip] $y($lane)
        lappend reach($lane) [x U$index $strip]
    }
    tie U$index $rail(sources)
    lassign [at U$index well] - y1 - y2
    lappend low $y1
    lappend high $y2
    incr index
}
# Gate bar along the units' upper contacts, down to the iref lane 0.35 um past the last unit
set gates [lindex [at U0 top] 1]
bar metal1 [lindex [at U0 top] 0] [expr {$x + 0.5}] $gates 0.23
area metal1 [expr {$x + 0.2}] $y(iref) [expr {$x + 0.5}] [expr {$gates + 0.115}]
via 1 2 [expr {$x + 0.35}] $y(iref)
lappend reach(iref) [expr {$x + 0.35}]
area nwell [lindex [at U0 well] 0] [tcl::mathfunc::min {*}$low] [lindex [at U[incr index -1] well] 2] [tcl::mathfunc::max {*}$high]

# Straps of each stage up to the switches, the sources and the top edge
foreach stage {1 2} {
    strap $strap(vbb$stage) 0 [expr {$row - 1.4}] [list [expr {$row - 1.4}]]
    strap $strap(vb_cas$stage) 0.7 $edge [list [expr {$row - 0.7}] $y(vb_cas$stage)]
    strap $strap(r$stage) -1.4 $y(r$stage) [list $row $y(r$stage)]
    strap $strap(vb_cs$stage) -0.7 $edge [list [expr {$row + 1.4}]]
    strap $bs($stage) $boost($stage) $y(bs$stage) [list $boost($stage) $y(bs$stage)]
    lappend reach(vb_cas$stage) $strap(vb_cas$stage)
    lappend reach(r$stage) $strap(r$stage)
    lappend reach(bs$stage) $bs($stage)
    foreach net {vb_cas vb_cs} {
        pin $net$stage metal3 [expr {$strap($net$stage) - 0.2}] [expr {$edge - 0.5}] [expr {$strap($net$stage) + 0.2}] [expr {$edge + 0.2}]
    }
}

# Control straps, iref, and vdd at the left edge
strap $middle(fcb) $small $bus(fcb) [list $small $bus(fcb)]
strap $middle(seb) $small $bus(seb_top) [list $small $bus(seb) $bus(seb_top)]
strap $drain(MDU) $small $edge [list $y(iref)]
lappend reach(iref) $drain(MDU)
set supply 0.6
strap $supply $rail(control) $edge [list $rail(control) $rail(switches) $rail(sources)]
# Two cuts onto the sources' lane, which takes all of the sources' 0.56 mA at ff 85 C
via 2 3 $supply $y(vdd) 0.8 0.28
lappend reach(vdd) $supply

# Source lanes, each from its strap to its last unit
foreach net [array names reach] {
    bar metal2 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.18}] [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.18}] $y($net) 0.36
}

# Buses across the block, rails 0.8 um high but the small row's two at 0.4 um
set end [expr {max($right, $x)}]
foreach {net x1} [list fast_charge 0 stage_enable 0 power_down 0 seb $middle(seb) fcb $middle(fcb) seb_top $middle(seb)] {
    bar metal2 $x1 $end $bus($net) 0.4
}
foreach {name x1 x2 h} [list vss 0 $end 0.8 small 2.0 $end 0.4 control $supply [expr {$drain(MIsebp) + 1.0}] 0.4 \
    switches $supply $end 0.8 sources $supply $end 0.8] {
    bar metal2 [expr {$x1 - 0.2}] $x2 $rail($name) $h
}

# Ports on the left and top edges, 0.4 um deep
foreach net {fast_charge stage_enable power_down} {
    pin $net metal2 0 [expr {$bus($net) - 0.2}] 0.4 [expr {$bus($net) + 0.2}]
}
pin vss metal2 0 [expr {$rail(vss) - 0.4}] 0.4 [expr {$rail(vss) + 0.4}]
foreach net {vdd iref} x [list $supply $drain(MDU)] {
    pin $net metal3 [expr {$x - 0.2}] [expr {$edge - 0.5}] [expr {$x + 0.2}] [expr {$edge + 0.2}]
}

finish gersa_mirror
quit -noprompt
