# GERSA stage drawing procedures

# Paint a via with both of its metals grown 0.05 um around it
proc via {level x1 y1 x2 y2} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set grow 0.05
    foreach metal [lrange $metals [expr {$level - 1}] $level] {
        area $metal [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    area via$level $x1 $y1 $x2 $y2
}

proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x1 $y1 $x2 $y2
    }
}

# Draw M1 below and M2 above on a shared guard ring edge, with the ground rail
proc cascode {fet} {
    global nf cx cy width half cy2 left right busl busr
    # Place both devices
    set half [expr {$nf * 0.24}]
    set cy2 [expr {$cy + 5.57}]
    place $fet $cx $cy
    place $fet $cx $cy2
    set left [expr {$cx - $half - 1.0}]
    set right [expr {$cx + $half + 1.0}]

    # Join the alternating gate contacts by bars on both ends and straps on both sides
    foreach y0 [list $cy $cy2] {
        area metal1 $left [expr {$y0 + 2.16}] $right [expr {$y0 + 2.39}]
        area metal1 $left [expr {$y0 - 2.39}] $right [expr {$y0 - 2.16}]
        area metal1 $left [expr {$y0 - 2.39}] [expr {$cx - $half - 0.35}] [expr {$y0 + 2.39}]
        area metal1 [expr {$cx + $half + 0.35}] [expr {$y0 - 2.39}] $right [expr {$y0 + 2.39}]
    }

    # Drop source and drain strips to metal2, odd strips on the cascode node
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf / 2) * 0.48}]
        if {$k % 2} {
            via 1 [expr {$x - 0.13}] [expr {$cy + 0.25}] [expr {$x + 0.13}] [expr {$cy + 1.75}]
            via 1 [expr {$x - 0.13}] [expr {$cy2 - 1.75}] [expr {$x + 0.13}] [expr {$cy2 - 0.25}]
        } else {
            via 1 [expr {$x - 0.13}] [expr {$cy - 1.75}] [expr {$x + 0.13}] [expr {$cy - 0.25}]
            via 1 [expr {$x - 0.13}] [expr {$cy2 + 0.25}] [expr {$x + 0.13}] [expr {$cy2 + 1.75}]
        }
    }
    set busl [expr {$cx - $half - 0.2}]
    set busr [expr {$cx + $half + 0.2}]
    area metal2 $busl 0 $busr [expr {$cy - 0.2}]
    area metal2 $busl [expr {$cy + 0.2}] $busr [expr {$cy2 - 0.2}]
    area metal2 $busl [expr {$cy2 + 0.2}] $busr [expr {$cy2 + 1.8}]

    # Tie the lower guard ring to the vss bus
    via 1 [expr {$cx - $half}] [expr {$cy - 2.915}] [expr {$cx + $half}] [expr {$cy - 2.655}]

    # Ground rail
    area metal1 0 0 $width 2.6
    area metal2 0 0 $width 2.6
    via 1 0.6 0.6 [expr {$width - 0.6}] 2.0
}
