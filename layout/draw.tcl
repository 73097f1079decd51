# GERSA drawing procedures, shared by every drawn block's script.
# Coordinates are in um. The kit's Magic cells use magscale 1 2, so one unit
# of a saved .mag is 0.005 um.

# Metal layers by level: a via of level k joins metal k and metal k + 1
set ::metals {metal1 metal2 metal3 metal4 metal5}

# Magic's least drawn size of each via level, a cut with the kit's least
# enclosure inside it (sky130A.tech: via1 0.26 = via.1a + 2 via.4a, via2 0.28,
# via3 0.32, via4 1.18 um)
set ::cut {0 0.26 0.28 0.32 1.18}

# Growing both metals a further
# 0.05 um all round passed Magic's DRC for via1 to via3 on the blocks drawn
# here. Strips at the 0.48 um finger pitch leave room for 0.03 um across a
# strip only, so a via may be given its own growth across (x) and along (y).
set ::grow {0 0.05 0.05 0.05 0.05}

# Enter the output folder and delete only this block's cells, because the
# other blocks share the folder and a stale cell would be loaded in place of a new one
proc begin {name} {
    cd build/layout
    foreach stale [glob -nocomplain $name.mag ${name}_*.mag $name.gds] {
        file delete $stale
    }
}

# Draw one kit device into its own cell and read its terminals back
proc device {name type params} {
    load $name
    set merged [dict merge [sky130::${type}_defaults] $params]
    sky130::${type}_check $merged
    sky130::${type}_draw $merged
    property library sky130
    property gencell $type
    property parameters $merged
    save $name
    terminals $name
}

# Read a saved device cell into ::shape(name), in um from the device's origin:
#   strips  source and drain contacts on the device's centre line, {x y1 y2} by x
#   top     other contacts above the centre line (gate contacts, a resistor's head), {x y} by x
#   bottom  the same below it
#   ring    the guard ring's extent (substrate or n-well tap diffusion), {x1 y1 x2 y2}
#   well    the n-well's extent
#   plate   a MIM's top-plate contact, bottom the bottom plate (metal3)
#   extent  every shape of the cell
# Contacts inside the guard ring's bottom edge belong to the ring and are left out.
# Only that edge is recognised, so a ring with contacts on its other edges (viagt,
# viagl, viagr) puts them among the strips and gate contacts. Strips are found
# on the centre line, so a device whose strips sit off it (L of 0.26 um and more,
# or one finger with a gate contact on top only) files them under bottom.
proc terminals {name} {
    set none {1e9 1e9 -1e9 -1e9}
    foreach key {ring well plate bottomplate extent} { set box($key) $none }
    set contacts {}
    set file [open $name.mag]
    set layer ""
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lindex $line 0] ne "rect"} continue
        lassign [lmap value [lrange $line 1 4] {expr {$value * 0.005}}] x1 y1 x2 y2
        set keys {}
        switch $layer {
            viali { lappend contacts [list $x1 $y1 $x2 $y2] }
            psubdiff - nsubdiff - psubdiffcont - nsubdiffcont { lappend keys ring }
            nwell { lappend keys well }
            mimcapcontact { lappend keys plate }
            metal3 { lappend keys bottomplate }
        }
        if {$layer ne "checkpaint"} { lappend keys extent }
        foreach key $keys {
            lassign $box($key) a b c d
            set box($key) [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
        }
    }
    close $file

    set strips {}
    set top {}
    set bottom {}
    foreach contact $contacts {
        lassign $contact x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        if {[lindex $box(ring) 1] < 1e8 && $y1 < [lindex $box(ring) 1] + 0.3} continue
        if {abs($y) < 0.1} {
            lappend strips [list $x $y1 $y2]
        } elseif {$y > 0} {
            lappend top [list $x $y]
        } else {
            lappend bottom [list $x $y]
        }
    }
    set ::shape($name) [dict create strips [lsort -real -index 0 $strips] \
        top [lsort -real -index 0 $top] bottom [lsort -real -index 0 $bottom] \
        ring $box(ring) well $box(well) plate $box(plate) bottomplate $box(bottomplate) \
        extent $box(extent)]
}

# A terminal of a device cell placed with its origin at x y, in um:
# terminal CELL X Y strips|top|bottom INDEX gives {x y} of that contact's centre
# (a strip's y is its centre), and terminal CELL X Y ring|well|plate|bottomplate|extent
# gives that box moved to the placement
proc terminal {cell x y kind {index 0}} {
    set value [dict get $::shape($cell) $kind]
    if {$kind in {strips top bottom}} {
        set item [lindex $value $index]
        if {$kind eq "strips"} {
            lassign $item sx sy1 sy2
            return [list [expr {$x + $sx}] [expr {$y + ($sy1 + $sy2) / 2.0}]]
        }
        lassign $item sx sy
        return [list [expr {$x + $sx}] [expr {$y + $sy}]]
    }
    lassign $value x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc place {name x y} {
    box position ${x}um ${y}um
    getcell $name child 0 0
}

proc area {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    area $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Paint a via stack from metal FROM up to metal TO, centred at x y. w and h
# are the cut area (at least each level's least cut); Magic writes a large cut
# area as an array of the kit's square cuts. Each metal is grown around its
# cuts by gx across and gy along, the level's growth where they are not given.
proc via {from to x y {w 0} {h 0} {gx {}} {gy {}}} {
    for {set level $from} {$level < $to} {incr level} {
        set size [lindex $::cut $level]
        set hw [expr {max($w, $size) / 2.0}]
        set hh [expr {max($h, $size) / 2.0}]
        set ax [expr {$gx eq "" ? [lindex $::grow $level] : $gx}]
        set ay [expr {$gy eq "" ? [lindex $::grow $level] : $gy}]
        foreach metal [lrange $::metals [expr {$level - 1}] $level] {
            area $metal [expr {$x - $hw - $ax}] [expr {$y - $hh - $ay}] [expr {$x + $hw + $ax}] [expr {$y + $hh + $ay}]
        }
        area via$level [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
    }
}

# Save the block, write its GDS and print its DRC count. The GDS is written
# before the DRC run, because loading the DRC style dropped the RPM layer from a later GDS.
proc finish {name} {
    save $name
    gds write $name.gds
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    puts "$name DRC errors: [drc list count total]"
    puts [drc listall why]
}
