# GERSA bias mirror layout

set here [file dirname [file normalize [info script]]]

# Delete only this block's cells, because the other blocks share the folder
cd build/layout
foreach stale [glob -nocomplain gersa_mirror.mag gersa_mirror_*.mag gersa_mirror.gds] {
    file delete $stale
}

source [file join $here draw.tcl]

# Paint a via centred on a point, with both of its metals grown around it
proc via {level x y} {
    set size [lindex {0 0.26 0.28 0.32} $level]
    set metals {metal1 metal2 metal3 metal4}
    set half [expr {$size / 2.0}]
    set grow [expr {$half + 0.05}]
    foreach metal [lrange $metals [expr {$level - 1}] $level] {
        area $metal [expr {$x - $grow}] [expr {$y - $grow}] [expr {$x + $grow}] [expr {$y + $grow}]
    }
    area via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Read a drawn device's contacts and guard ring back from its cell
proc terminals {name} {
    set contacts {}
    set ring {1e9 1e9 -1e9 -1e9}
    set well {1e9 1e9 -1e9 -1e9}
    set file [open $name.mag]
    set layer ""
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lindex $line 0] ne "rect"} continue
        lassign [lmap value [lrange $line 1 4] {expr {$value * 0.005}}] x1 y1 x2 y2
        switch $layer {
            viali {lappend contacts [list $x1 $y1 $x2 $y2]}
            psubdiff - nsubdiff - psubdiffcont - nsubdiffcont {
                set ring [list [expr {min([lindex $ring 0], $x1)}] [expr {min([lindex $ring 1], $y1)}] \
                              [expr {max([lindex $ring 2], $x2)}] [expr {max([lindex $ring 3], $y2)}]]
            }
            nwell {
                set well [list [expr {min([lindex $well 0], $x1)}] [expr {min([lindex $well 1], $y1)}] \
                              [expr {max([lindex $well 2], $x2)}] [expr {max([lindex $well 3], $y2)}]]
            }
        }
    }
    close $file

    # Sort the contacts into diffusion strips, gate contacts and resistor heads
    set strips {}
    set top {}
    set bottom {}
    foreach contact $contacts {
        lassign $contact x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        if {$y1 < [lindex $ring 1] + 0.3} continue
        if {abs($y) < 0.1} {
            lappend strips [list $x $y1 $y2]
        } elseif {$y > 0} {
            lappend top [list $x $y]
        } else {
            lappend bottom [list $x $y]
        }
    }
    set ::shape($name) [dict create strips [lsort -real -index 0 $strips] top [lsort -real -index 0 $top] \
        bottom [lsort -real -index 0 $bottom] ring $ring well $well]
}

# Stubs waiting for their channel tracks: row, net, x, y, direction
set stubs {}
proc stub {row net x y direction} {
    lappend ::stubs [list $row $net $x $y $direction]
}

# Place a MOS device with its left guard-ring edge at x. The even strips and
# the gate leave upwards, the odd strips and the body downwards.
proc mos {row cell x nets} {
    lassign $nets even odd gate body
    set shape $::shape($cell)
    lassign [dict get $shape ring] rx1 ry1 rx2 ry2
    set cx [expr {$x - $rx1}]
    set cy $::rowy($row)
    place $cell $cx $cy

    set index 0
    foreach strip [dict get $shape strips] {
        lassign $strip sx sy1 sy2
        set px [expr {$cx + $sx}]

        # A short strip has no room for its via between the gate contacts, so
        # the via moves out sideways on a metal1 tab
        if {$sy2 - $sy1 < 1.0} {
            set py $cy
            set tab [expr {$index == 0 ? -0.5 : 0.5}]
            area metal1 [expr {min($px, $px + $tab) - 0.115}] [expr {$py - 0.18}] [expr {max($px, $px + $tab) + 0.115}] [expr {$py + 0.18}]
            set px [expr {$px + $tab}]
        } elseif {$index % 2 == 0} {
            set py [expr {$cy + $sy2 - 0.25}]
        } else {
            set py [expr {$cy + $sy1 + 0.25}]
        }
        via 1 $px $py
        if {$index % 2 == 0} {
            stub $row $even $px $py up
        } else {
            stub $row $odd $px $py down
        }
        incr index
    }

    # Gate bars over the contacts, joined at the left of the ring
    set gx [expr {$cx + $rx1 - 0.8}]
    set gtop [dict get $shape top]
    set gy [expr {$cy + [lindex $gtop 0 1]}]
    area metal1 [expr {$gx - 0.18}] [expr {$gy - 0.115}] [expr {$cx + [lindex $gtop end 0] + 0.145}] [expr {$gy + 0.115}]
    via 1 $gx $gy
    set from $gy
    set gbottom [dict get $shape bottom]
    if {[llength $gbottom]} {
        set by [expr {$cy + [lindex $gbottom 0 1]}]
        area metal1 [expr {$gx - 0.18}] [expr {$by - 0.115}] [expr {$cx + [lindex $gbottom end 0] + 0.145}] [expr {$by + 0.115}]
        via 1 $gx $by
        set from $by
    }
    stub $row $gate $gx $from up

    # Body through the metal on the bottom side of the guard ring
    set bx [expr {$cx + $rx1 + 0.45}]
    set by [expr {$cy + $ry1 + 0.085}]
    via 1 $bx $by
    stub $row $body $bx $by down
    return [expr {$cx + $rx2 + $::gap}]
}

# Place a resistor: the head above goes up, the head below goes down. Its
# guard ring reaches vss through the substrate, because a body stub would
# meet the lower head's stub.
proc res {row cell x nets} {
    lassign $nets upper lower
    set shape $::shape($cell)
    lassign [dict get $shape ring] rx1 ry1 rx2 ry2
    set cx [expr {$x - $rx1}]
    set cy $::rowy($row)
    place $cell $cx $cy
    set head [lindex [dict get $shape top] 0]
    set py [expr {$cy + [lindex $head 1]}]
    via 1 $cx $py
    stub $row $upper $cx $py up
    set head [lindex [dict get $shape bottom] 0]
    set py [expr {$cy + [lindex $head 1]}]
    via 1 $cx $py
    stub $row $lower $cx $py down
    return [expr {$cx + $rx2 + $::gap}]
}

# Kit devices
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set poly sky130_fd_pr__res_high_po_0p69
foreach {name type params} [list \
    n4 $nfet {w 4 l 0.15 nf 1} \
    n1 $nfet {w 1 l 0.15 nf 1} \
    n042 $nfet {w 0.42 l 0.15 nf 1} \
    n48 $nfet {w 8 l 0.15 nf 6} \
    n96 $nfet {w 8 l 0.15 nf 12} \
    p96 $pfet {w 16 l 0.15 nf 6} \
    p192 $pfet {w 16 l 0.15 nf 12} \
    p16 $pfet {w 8 l 0.15 nf 2} \
    p8 $pfet {w 8 l 0.15 nf 1} \
    p1 $pfet {w 1 l 0.15 nf 1} \
    p084 $pfet {w 0.84 l 0.15 nf 1} \
    pd $pfet {w 12.8 l 0.5 nf 1} \
    pr $pfet {w 6.9 l 0.5 nf 1} \
    pc $pfet {w 8 l 0.5 nf 1} \
    rc1 $poly {w 0.69 l 30.7} \
    rc2 $poly {w 0.69 l 46} \
    rb1 $poly {w 0.69 l 31} \
    rb2 $poly {w 0.69 l 46.35} \
    rf sky130_fd_pr__res_high_po_0p35 {w 0.35 l 0.8}] {
    device gersa_mirror_$name $type [dict merge $params {viagb 100}]
    terminals gersa_mirror_$name
}
device gersa_mirror_cf sky130_fd_pr__cap_mim_m3_1 {w 22 l 22}

load gersa_mirror
select top cell
set gap 1.6
set left 33.6
set mimpitch 25.0

# Rows from the bottom: RF-finger NMOS and resistors, NMOS switches, the
# filter MIMs, PMOS switches, PMOS current sources. Each device row keeps
# its own channel above and below, so a stub never meets one from the next row.
set rowy(a) 36.5
set rowy(b) 92.5
set rowy(c) 148.0
set rowy(d) 192.0

# Replica fingers between dummies, in the RF finger's orientation, then the cascode diodes and resistors
set dummy {vss vss vss vss}
set x $left
foreach {cell nets} [list \
    n4 $dummy n4 {vss t1 r1 vss} n4 $dummy n4 {t1 r1 vb_cas1 vss} n4 $dummy \
    n4 $dummy n4 {vss t2 r2 vss} n4 {vss t2 r2 vss} n4 {vss t2 r2 vss} n4 $dummy \
    n4 {t2 r2 vb_cas2 vss} n4 {t2 r2 vb_cas2 vss} n4 {t2 r2 vb_cas2 vss} n4 $dummy \
    n4 {k1 vb_cas1 vb_cas1 vss} n4 {kb1 vbb1 vbb1 vss} n4 {kb1 vbb1 vbb1 vss} n4 {kb1 vbb1 vbb1 vss} \
    n4 {kb1 vbb1 vbb1 vss} n4 {vb_cas1 vbb1 fast_charge vss} \
    n4 {k2 vb_cas2 vb_cas2 vss} n4 {kb2 vbb2 vbb2 vss} n4 {kb2 vbb2 vbb2 vss} n4 {kb2 vbb2 vbb2 vss} \
    n4 {kb2 vbb2 vbb2 vss} n4 {vb_cas2 vbb2 fast_charge vss}] {
    set x [mos a gersa_mirror_$cell $x $nets]
}
foreach {cell nets} {
    rb1 {kb1 vss} rb1 {kb1 vss} rc1 {k1 vss} rb1 {kb1 vss} rb1 {kb1 vss}
    rb2 {kb2 vss} rb2 {kb2 vss} rc2 {k2 vss} rb2 {kb2 vss} rb2 {kb2 vss}
} {
    set x [res a gersa_mirror_$cell $x $nets]
}

# NMOS halves of each stage's switches, its filter resistor and pull-downs
# under its own MIMs, with the inverters between the stages. The nets are
# ordered so that every f1 and f2 terminal leaves towards the MIM band.
set x $left
foreach stage {1 2} {
    set x [expr {max($x, $left + ($stage - 1) * 2 * $mimpitch)}]
    foreach {cell nets} [string map [list % $stage] {
        n48 {f% r% fast_charge vss} rf {f% r%} n96 {f% vb_cs% stage_enable vss} n1 {vss vb_cs% seb vss}
        n042 {f% vss power_down vss} n042 {vss r% power_down vss} n042 {vss vb_cs% power_down vss}
        n042 {vss vb_cas% power_down vss}
    }] {
        set kind [expr {$cell eq "rf" ? "res" : "mos"}]
        set x [$kind b gersa_mirror_$cell $x $nets]
    }
    if {$stage == 1} {
        foreach nets {{vss pdb power_down vss} {vss fcb fast_charge vss} {vss seb stage_enable vss}} {
            set x [mos b gersa_mirror_n042 $x $nets]
        }
    }
}

# PMOS halves of each stage's switches over its own MIMs, in one n-well
set x $left
foreach stage {1 2} {
    set x [expr {max($x, $left + ($stage - 1) * 2 * $mimpitch)}]
    foreach {cell nets} [string map [list % $stage] {
        p96 {r% f% fcb vdd} p192 {vb_cs% f% seb vdd} p16 {bs% vbb% fcb vdd} p8 {vbb% vb_cas% fcb vdd}
    }] {
        set x [mos c gersa_mirror_$cell $x $nets]
    }
    if {$stage == 1} {
        foreach {cell nets} {
            p1 {vdd iref pdb vdd} p084 {vdd pdb power_down vdd} p084 {vdd fcb fast_charge vdd}
            p084 {vdd seb stage_enable vdd}
        } {
            set x [mos c gersa_mirror_$cell $x $nets]
        }
    }
}
set rowright(c) $x

# PMOS current sources, common-centroid about the middle unit of the driver replica
set half {F G F G F G F G D E A C B C A C B C C}
set order [concat $half C [lreverse $half]]
array set source {
    A {pd iref} B {pr r1} C {pr r2} D {pc vb_cas1} E {pc vb_cas2} F {pc bs1} G {pc bs2}
}
set x $left
foreach letter $order {
    lassign $source($letter) cell drain
    set x [mos d gersa_mirror_$cell $x [list vdd $drain iref vdd]]
}
set rowright(d) $x

# One n-well under each PMOS row
foreach row {c d} cells {{p96 p192 p16 p8 p1 p084} {pd pr pc}} {
    set y1 1e9
    set y2 -1e9
    foreach cell $cells {
        lassign [dict get $shape(gersa_mirror_$cell) well] wx1 wy1 wx2 wy2
        set y1 [expr {min($y1, $wy1)}]
        set y2 [expr {max($y2, $wy2)}]
    }
    area nwell [expr {$left - 0.5}] [expr {$rowy($row) + $y1}] [expr {$rowright($row) - $gap + 0.5}] [expr {$rowy($row) + $y2}]
}

# Channel tracks on metal3: one track for each net on each side of a row
set pitch 0.9
foreach row {a b c d} {
    set top -1e9
    set bottom 1e9
    foreach stub $stubs {
        lassign $stub srow net sx sy direction
        if {$srow ne $row} continue
        set top [expr {max($top, $sy)}]
        set bottom [expr {min($bottom, $sy)}]
    }
    set edge($row,up) [expr {$top + 1.6}]
    set edge($row,down) [expr {$bottom - 1.6}]
}
foreach row {a b c d} {
    foreach direction {up down} {
        set nets {}
        foreach stub $stubs {
            lassign $stub srow net sx sy sdir
            if {$srow eq $row && $sdir eq $direction && [lsearch -exact $nets $net] < 0} {
                lappend nets $net
            }
        }
        # vss and the filter nets take the tracks next to the MIM band
        if {"$row,$direction" in {b,up c,down}} {
            foreach net {vss f1 f2} {
                if {$net in $nets} {
                    set nets [concat [lsearch -all -inline -not -exact $nets $net] $net]
                }
            }
        }
        set sign [expr {$direction eq "up" ? 1 : -1}]
        set index 0
        foreach net $nets {
            set track($row,$direction,$net) [expr {$edge($row,$direction) + $sign * $index * $pitch}]
            incr index
        }
    }
}

# Report the space between each pair of facing channels
foreach {lower upper} {a b b c c d} {
    set high -1e9
    set low 1e9
    foreach key [array names track $lower,up,*] { set high [expr {max($high, $track($key))}] }
    foreach key [array names track $upper,down,*] { set low [expr {min($low, $track($key))}] }
    set space($lower$upper) [list $high $low]
    puts [format "gersa_mirror: rows %s and %s, channels %.2f to %.2f um" $lower $upper $high $low]
    if {$low - $high < 1.0} {
        puts "gersa_mirror: channels of rows $lower and $upper overlap"
    }
}

# Stubs on metal2 into their tracks
foreach stub $stubs {
    lassign $stub row net sx sy direction
    set ty $track($row,$direction,$net)
    area metal2 [expr {$sx - 0.18}] [expr {min($sy, $ty) - 0.18}] [expr {$sx + 0.18}] [expr {max($sy, $ty) + 0.18}]
    via 2 $sx $ty
    set key $row,$direction,$net
    if {![info exists reach($key)]} {
        set start($key) $sx
        set reach($key) $sx
    }
    set start($key) [expr {min($start($key), $sx)}]
    set reach($key) [expr {max($reach($key), $sx)}]
}

# MIM band between the switch rows, f1 units over stage 1 and f2 units
# over stage 2. The bottom plate stays clear of the metal3 tracks, so it
# leaves on the generator's metal4 edge strip.
lassign $space(bc) high low
set mimy [expr {($high + $low) / 2.0}]
if {$low - $high < 25.0} {
    puts "gersa_mirror: MIM band of [expr {$low - $high}] um is too narrow"
}
set index 0
foreach net {f1 f1 f2 f2 f2 f2} {
    set mx [expr {$left + 12.0 + $index * $mimpitch}]
    place gersa_mirror_cf $mx $mimy

    # Join the top plate to the filter tracks below and above
    set tx [expr {$mx - 5.0}]
    foreach key [list b,up,$net c,down,$net] plate [list [expr {$mimy - 5.0}] [expr {$mimy + 5.0}]] {
        set ty $track($key)
        area metal4 [expr {$tx - 0.25}] [expr {min($ty, $plate) - 0.25}] [expr {$tx + 0.25}] [expr {max($ty, $plate) + 0.25}]
        via 3 $tx $ty
        set start($key) [expr {min($start($key), $tx)}]
        set reach($key) [expr {max($reach($key), $tx)}]
    }

    # Take the bottom plate down to the vss track
    set bx [expr {$mx + 11.67}]
    set ty $track(b,up,vss)
    area metal4 [expr {$bx - 0.24}] [expr {$ty - 0.25}] [expr {$bx + 0.24}] [expr {$mimy - 10.0}]
    via 3 $bx $ty
    set reach(b,up,vss) [expr {max($reach(b,up,vss), $bx)}]
    incr index
}

# Spines on metal4 at the left edge for every net but the filter nets,
# whose tracks join only through the MIM top plates
set spines {}
foreach key [lsort [array names track]] {
    set net [lindex [split $key ,] 2]
    if {$net ni $spines && $net ni {f1 f2}} {
        lappend spines $net
    }
}
set ports {vdd vss iref power_down fast_charge stage_enable vb_cs1 vb_cas1 vb_cs2 vb_cas2}
set index 0
foreach net $spines {
    set spine($net) [expr {1.5 + $index * 1.2}]
    incr index
}
puts [format "gersa_mirror: %d spines, the last at %.2f um" [llength $spines] $spine([lindex $spines end])]

# Filter tracks between their end stubs
foreach net {f1 f2} {
    foreach key [array names track *,$net] {
        area metal3 [expr {$start($key) - 0.22}] [expr {$track($key) - 0.22}] [expr {$reach($key) + 0.22}] [expr {$track($key) + 0.22}]
    }
}

# Tracks from their spine to their last stub, with a via onto the spine
set height -1e9
foreach key [array names track] {
    set height [expr {max($height, $track($key) + 1.5)}]
}
foreach net $spines {
    set low 1e9
    set high -1e9
    foreach key [array names track *,$net] {
        set ty $track($key)
        area metal3 [expr {$spine($net) - 0.22}] [expr {$ty - 0.22}] [expr {$reach($key) + 0.22}] [expr {$ty + 0.22}]
        via 3 $spine($net) $ty
        set low [expr {min($low, $ty)}]
        set high [expr {max($high, $ty)}]
    }
    if {$net in $ports} {
        set high $height
    }
    area metal4 [expr {$spine($net) - 0.25}] [expr {$low - 0.25}] [expr {$spine($net) + 0.25}] [expr {$high + 0.25}]
}

# Ports on the top edge of their spines
foreach net $ports {
    pin $net metal4 [expr {$spine($net) - 0.25}] [expr {$height - 0.5}] [expr {$spine($net) + 0.25}] [expr {$height + 0.25}]
}

# Save and write before the DRC run, because loading the DRC style drops the RPM layer from a later GDS
save gersa_mirror
gds write gersa_mirror.gds

# Check
select top cell
drc style drc(full)
drc check
drc catchup
puts "gersa_mirror DRC errors: [drc list count total]"
puts [drc listall why]
quit -noprompt
