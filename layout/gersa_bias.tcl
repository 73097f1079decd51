# GERSA bias core layout

set here [file dirname [file normalize [info script]]]

# Delete only this block's cells, because the other blocks share the folder
cd build/layout
foreach stale [glob -nocomplain gersa_bias.mag gersa_bias_*.mag gersa_bias.gds] {
    file delete $stale
}

source [file join $here draw.tcl]

# The metal1 pad is 0.32 um across a strip and 0.38 um along it, so that a
# pad on one strip keeps 0.14 um from the other strip of an L = 0.15 um device
proc via1 {x y} {
    area metal1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    area metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    area via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    area metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    area metal3 [expr {$x - 0.25}] [expr {$y - 0.21}] [expr {$x + 0.25}] [expr {$y + 0.21}]
    area via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Kit devices, gate contacts on top only
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set single {nf 1 guard 0 topc 1 botc 0}
device gersa_bias_unit $nfet [dict merge $single {w 4 l 0.15}]
device gersa_bias_cascode $nfet [dict merge $single {w 8 l 0.5}]
device gersa_bias_diode $nfet [dict merge $single {w 8 l 0.15}]
device gersa_bias_mirror $pfet {w 6.4 l 2 nf 4 guard 0 topc 1 botc 0}
device gersa_bias_feed $pfet [dict merge $single {w 3.2 l 2}]
device gersa_bias_n1 $nfet [dict merge $single {w 1 l 0.15}]
device gersa_bias_n2 $nfet [dict merge $single {w 2 l 0.15}]
device gersa_bias_n042 $nfet [dict merge $single {w 0.42 l 0.15}]
device gersa_bias_load $nfet [dict merge $single {w 1.5 l 2}]
device gersa_bias_pullup $pfet [dict merge $single {w 0.42 l 8}]
device gersa_bias_p042 $pfet [dict merge $single {w 0.42 l 0.15}]
device gersa_bias_p1 $pfet [dict merge $single {w 1 l 0.15}]
device gersa_bias_p084 $pfet [dict merge $single {w 0.84 l 0.15}]
device gersa_bias_rcore sky130_fd_pr__res_high_po_2p85 {l 6.63 guard 0}
device gersa_bias_rcopy sky130_fd_pr__res_high_po_2p85 {l 5.38 guard 0}
device gersa_bias_rcas sky130_fd_pr__res_high_po_2p85 {l 29.7 guard 0}

# Terminal offsets from each device's origin, read from the generated cells:
# left strip x, right strip x, strip bottom, strip top, gate pad bottom, gate pad top
array set geometry {
    gersa_bias_unit    {-0.335 -0.105 0.105 0.335 -2.155 1.845 2.005 2.235}
    gersa_bias_cascode {-0.51 -0.28 0.28 0.51 -4.155 3.845 4.005 4.235}
    gersa_bias_diode   {-0.335 -0.105 0.105 0.335 -4.155 3.845 4.005 4.235}
    gersa_bias_feed    {-1.26 -1.03 1.03 1.26 -1.78 1.42 1.625 1.855}
    gersa_bias_n1      {-0.335 -0.105 0.105 0.335 -0.655 0.345 0.505 0.735}
    gersa_bias_n2      {-0.335 -0.105 0.105 0.335 -1.155 0.845 1.005 1.235}
    gersa_bias_n042    {-0.335 -0.105 0.105 0.335 -0.365 0.055 0.215 0.445}
    gersa_bias_load    {-1.26 -1.03 1.03 1.26 -0.905 0.595 0.755 0.985}
    gersa_bias_pullup  {-4.26 -4.03 4.03 4.26 -0.39 0.03 0.235 0.465}
    gersa_bias_p042    {-0.335 -0.105 0.105 0.335 -0.39 0.03 0.235 0.465}
    gersa_bias_p1      {-0.335 -0.105 0.105 0.335 -0.68 0.32 0.525 0.755}
    gersa_bias_p084    {-0.335 -0.105 0.105 0.335 -0.6 0.24 0.445 0.675}
}

# Net spines on metal3 along the left edge
set nets {vdd vss power_down iref n1 c1 d2 nr do no dp pg g2 gm x ks pdb sg r1m rom}
set index 0
foreach net $nets {
    set spine($net) [expr {1.0 + 1.2 * $index}]
    set low($net) 1e9
    set high($net) -1e9
    incr index
}
set x0 30.0

# Each row keeps its track heights in track(net) and the far end of each track in reach(net)
proc row {bottom top} {
    global track reach
    array unset track
    array unset reach
    foreach {net y} $bottom {
        set track($net) $y
        set reach($net) 0
    }
    foreach {net y} $top {
        set track($net:top) $y
        set reach($net:top) 0
    }
}

proc reach {net x} {
    global reach
    if {$x > $reach($net)} {set reach($net) $x}
}

# Draw the row's metal2 tracks out to the spines
proc tracks {} {
    global track reach spine low high
    foreach key [array names track] {
        if {$reach($key) == 0} continue
        set net [lindex [split $key :] 0]
        set y $track($key)
        area metal2 [expr {$spine($net) - 0.25}] [expr {$y - 0.19}] [expr {$reach($key) + 0.19}] [expr {$y + 0.19}]
        via2 $spine($net) $y
        if {$y < $low($net)} {set low($net) $y}
        if {$y > $high($net)} {set high($net) $y}
    }
}

# Run a metal1 stub from a strip down to a track
proc down {net xl xr ybottom} {
    global track
    set y $track($net)
    area metal1 $xl [expr {$y - 0.19}] $xr [expr {$ybottom + 0.05}]
    set x [expr {($xl + $xr) / 2.0}]
    via1 $x $y
    reach $net $x
}

# Run a metal1 stub from a gate pad up to a track
proc up {net x ytop} {
    global track
    set y $track($net:top)
    area metal1 [expr {$x - 0.115}] [expr {$ytop - 0.05}] [expr {$x + 0.115}] [expr {$y + 0.19}]
    via1 $x $y
    reach $net:top $x
}

# Place a single-finger MOS: drain on the right strip, source on the left, an empty net left open
proc mos {cell x y drain gate source} {
    global geometry
    lassign $geometry($cell) l1 l2 r1 r2 sb st gb gt
    place $cell $x $y
    if {$source ne ""} {down $source [expr {$x + $l1}] [expr {$x + $l2}] [expr {$y + $sb}]}
    if {$drain ne ""} {down $drain [expr {$x + $r1}] [expr {$x + $r2}] [expr {$y + $sb}]}
    if {$gate ne ""} {up $gate $x [expr {$y + $gt}]}
}

# Substrate or well tap strip under a row's lowest track, joined to it by the stubs that land there
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} {
        set diff psubdiff
        set cont psubdiffcont
    } else {
        set diff nsubdiff
        set cont nsubdiffcont
    }
    area $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    area $cont [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    area locali $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    area viali [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    area metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

load gersa_bias
select top cell

# Row A: 1x (A), Kx (K) and output-copy (O) fingers interdigitated, a dummy at each end
set half [list O]
for {set i 0} {$i < 32} {incr i} {lappend half K O}
lappend half O O O O O A
set order [concat D $half [lreverse $half] D]
set ya 8.0
set pitch 1.2
row [list d2 [expr {$ya - 2.755}] do [expr {$ya - 3.355}] nr [expr {$ya - 3.955}] \
        no [expr {$ya - 4.555}] vss [expr {$ya - 5.155}]] [list n1 [expr {$ya + 2.785}]]
set x $x0
set first 0
set last 0
foreach finger $order {
    switch $finger {
        D {mos gersa_bias_unit $x $ya vss "" vss
           area metal1 [expr {$x - 0.335}] [expr {$ya + 1.8}] [expr {$x - 0.105}] [expr {$ya + 2.235}]}
        A {mos gersa_bias_unit $x $ya "" "" vss
           area metal1 [expr {$x + 0.105}] [expr {$ya + 1.8}] [expr {$x + 0.335}] [expr {$ya + 2.235}]}
        K {mos gersa_bias_unit $x $ya d2 "" nr}
        O {mos gersa_bias_unit $x $ya do "" no}
    }
    if {$finger ne "D"} {
        if {$first == 0} {set first $x}
        set last $x
    }
    set x [expr {$x + $pitch}]
}
set rowend $x

# Join every active gate on one metal1 line and take n1 up at the first finger
area metal1 [expr {$first - 0.145}] [expr {$ya + 2.005}] [expr {$last + 0.145}] [expr {$ya + 2.235}]
up n1 $first [expr {$ya + 2.235}]
tap p [expr {$x0 - 1.0}] $rowend [expr {$ya - 5.155}]
tracks

# Row B: Kx cascode (C) among the output cascodes (O), then the g2 stack diodes (A, B)
set yb 20.5
row [list dp [expr {$yb - 4.755}] iref [expr {$yb - 5.355}] d2 [expr {$yb - 5.955}] \
        do [expr {$yb - 6.555}] g2 [expr {$yb - 7.155}] gm [expr {$yb - 7.755}] vss [expr {$yb - 8.355}]] \
    [list g2 [expr {$yb + 4.785}] c1 [expr {$yb + 5.385}] gm [expr {$yb + 5.985}]]
set x $x0
foreach device {O O C O O A A A A B B B B B B B B B B} {
    switch $device {
        C {mos gersa_bias_cascode $x $yb dp g2 d2}
        O {mos gersa_bias_cascode $x $yb iref c1 do}
        A {mos gersa_bias_cascode $x $yb g2 g2 gm}
        B {mos gersa_bias_diode $x $yb gm gm vss}
    }
    set x [expr {$x + 1.6}]
}
tap p [expr {$x0 - 1.0}] $x [expr {$yb - 8.355}]
tracks

# Row C: PMOS mirror in common centroid (1 2 2 1 1 2 2 1), then the g2 feed
set yc 35.0
row [list c1 [expr {$yc - 3.98}] dp [expr {$yc - 4.58}] g2 [expr {$yc - 5.18}] vdd [expr {$yc - 5.78}]] \
    [list pg [expr {$yc + 4.005}]]
set x [expr {$x0 + 5.0}]
foreach side {1 2 2 1 1 2 2 1} {
    place gersa_bias_mirror $x $yc
    set drain [expr {$side == 1 ? "c1" : "dp"}]
    foreach strip {-4.58 0 4.58} {
        down vdd [expr {$x + $strip - 0.115}] [expr {$x + $strip + 0.115}] [expr {$yc - 3.38}]
    }
    foreach strip {-2.29 2.29} {
        down $drain [expr {$x + $strip - 0.115}] [expr {$x + $strip + 0.115}] [expr {$yc - 3.38}]
    }
    area metal1 [expr {$x - 4.415}] [expr {$yc + 3.225}] [expr {$x + 4.415}] [expr {$yc + 3.455}]
    up pg $x [expr {$yc + 3.455}]
    set x [expr {$x + 10.5}]
}
set x [expr {$x - 4.0}]
mos gersa_bias_feed $x $yc g2 pg vdd
set x [expr {$x + 3.0}]
area nwell [expr {$x0 - 1.5}] [expr {$yc - 6.4}] $x [expr {$yc + 3.75}]
tap n [expr {$x0 - 1.0}] [expr {$x - 0.5}] [expr {$yc - 5.78}]
tracks

# Row D: level shift, start-up and power-down NMOS
set yd 47.8
row [list dp [expr {$yd - 1.755}] pg [expr {$yd - 2.355}] x [expr {$yd - 2.955}] ks [expr {$yd - 3.555}] \
        n1 [expr {$yd - 4.155}] pdb [expr {$yd - 4.755}] vdd [expr {$yd - 5.355}] sg [expr {$yd - 5.955}] \
        g2 [expr {$yd - 6.555}] vss [expr {$yd - 7.155}]] \
    [list dp [expr {$yd + 1.785}] n1 [expr {$yd + 2.385}] x [expr {$yd + 2.985}] \
        pdb [expr {$yd + 3.585}] power_down [expr {$yd + 4.185}]]
set x [expr {$x0 + 2.0}]
foreach {cell drain gate source} {
    gersa_bias_n1 dp dp pg
    gersa_bias_load pg n1 vss
    gersa_bias_n2 x n1 vss
    gersa_bias_n1 pg x ks
    gersa_bias_n1 ks pdb vss
    gersa_bias_n1 n1 power_down vss
    gersa_bias_n042 pdb power_down vss
    gersa_bias_n1 vdd x sg
    gersa_bias_n1 sg pdb g2
} {
    mos $cell $x $yd $drain $gate $source
    set x [expr {$x + 3.5}]
}
tap p [expr {$x0 - 1.0}] $x [expr {$yd - 7.155}]
tracks

# Row E: start-up and power-down PMOS
set ye 56.6
row [list x [expr {$ye - 1.28}] pg [expr {$ye - 1.88}] pdb [expr {$ye - 2.48}] vdd [expr {$ye - 3.08}]] \
    [list power_down [expr {$ye + 1.305}] pdb [expr {$ye + 1.905}]]
set x [expr {$x0 + 6.0}]
mos gersa_bias_pullup $x $ye x power_down vdd
set x [expr {$x + 7.0}]
foreach {cell drain gate source} {
    gersa_bias_p042 x pdb vdd
    gersa_bias_p1 pg pdb vdd
    gersa_bias_p084 pdb power_down vdd
} {
    mos $cell $x $ye $drain $gate $source
    set x [expr {$x + 2.5}]
}
area nwell [expr {$x0 - 1.5}] [expr {$ye - 3.6}] $x [expr {$ye + 1.15}]
tap n [expr {$x0 - 1.0}] [expr {$x - 0.5}] [expr {$ye - 3.08}]
tracks

# Row F: core resistors interleaved (R1A, ROA, ROB, R1B), then RC
set yf 79.1
row [list r1m [expr {$yf - 17.47}] rom [expr {$yf - 18.07}] vss [expr {$yf - 18.67}] n1 [expr {$yf - 19.27}]] \
    [list nr [expr {$yf + 17.47}] no [expr {$yf + 18.07}] rom [expr {$yf + 18.67}] \
        r1m [expr {$yf + 19.27}] c1 [expr {$yf + 19.87}]]
set x [expr {$x0 + 2.0}]
foreach {cell top bottom} {
    gersa_bias_rcore nr r1m
    gersa_bias_rcopy no rom
    gersa_bias_rcopy rom vss
    gersa_bias_rcore r1m vss
    gersa_bias_rcas c1 n1
} {
    set half [expr {$cell eq "gersa_bias_rcore" ? 3.29 : ($cell eq "gersa_bias_rcopy" ? 2.665 : 14.825)}]
    place $cell $x $yf
    up $top $x [expr {$yf + $half + 2.045}]
    down $bottom [expr {$x - 0.115}] [expr {$x + 0.115}] [expr {$yf - $half - 2.045}]
    set x [expr {$x + 6.0}]
}
tracks

# Spines, with the four ports taken down to the bottom edge
foreach net $nets {
    if {$high($net) < $low($net)} continue
    set y1 [expr {$low($net) - 0.3}]
    if {$net in {vdd vss power_down iref}} {set y1 0}
    area metal3 [expr {$spine($net) - 0.25}] $y1 [expr {$spine($net) + 0.25}] [expr {$high($net) + 0.3}]
}
foreach net {vdd vss power_down iref} {
    pin $net metal3 [expr {$spine($net) - 0.25}] 0 [expr {$spine($net) + 0.25}] 0.5
}

# Save and write before the DRC run, because loading the DRC style drops the RPM layer from a later GDS
save gersa_bias
gds write gersa_bias.gds

# Check
select top cell
drc style drc(full)
drc check
drc catchup
puts "gersa_bias DRC errors: [drc list count total]"
puts [drc listall why]
quit -noprompt
