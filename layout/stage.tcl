# GERSA stage cascode

# RF finger, 4 um by 0.15 um. min_allc 0 stops the generator from
# alternating the poly contacts, so every finger has one at both ends; the
# ring sits 1.1 um out (0.345 by default) to leave room for the gate bus.
set ::stage_fet {w 4 l 0.15 guard 1 viagb 100 min_allc 0 set_y_to_guard 1.1}

# Stage floorplan: a ground rail along the bottom edge, 4 um on metal1 and
# metal2 (see the current table in the design note); parts keep 1 um from
# the cell edges and 1 um from each other, and stand 0.6 um above the rail,
# clear of its metal1
set ::rail 4.0
set ::edge 1.0
set ::space 1.0
set ::above [expr {$::rail + 0.6}]

# Heads of 5.73 um resistors take vias of 4.5 by 1.5 um inside their
# contacts (5.57 by 1.99 um); a strap onto a head's pads is 1.6 um high
# (pad 1.5 + 2 x 0.05)
set ::wide {4.5 1.5}
set ::pad 0.8

# Draw the gate resistor with its left edge at left, the gate spine, M1 on
# the ground rail and M2 above it, and the cascode-gate bypass array above
# them all, at least 2 um clear of floor. The resistor's lower head is the
# RF gate, its upper head the bias; the cut of its head vias is narrow
# (width and length, inside its head's contact). Returns the boxes that the
# stage wires to: spine (the RF gate, metal3 down to the bottom edge),
# drain (metal4 over M2), outline (the pair), bias ({x y} of the upper
# head's metal2), cascode ({x y} of the bypass plate's upper left corner)
# and top (the bypass array's upper edge).
proc cascode {fet gate bypass narrow left floor} {
    set y $::rail

    # Gate resistor on the rail
    lassign [dict get $::shape($gate) extent] gx1 gy1 gx2 gy2
    set xgate [expr {$left + $gx2}]
    set ygate [expr {$::above + $gy2}]
    place $gate $xgate $ygate

    # Spine on metal3, 2 um wide, 0.6 um right of the resistor's ring, from
    # the bottom edge to its lower head; M1's gate bus overlaps the spine's
    # right 0.5 um, and the head's metal3 runs 0.07 um past its via pad
    set spine1 [expr {$xgate + $gx2 + 0.6}]
    set spine2 [expr {$spine1 + 2.0}]
    lassign [terminal $gate $xgate $ygate bottom] hx hy
    area metal3 $spine1 0 $spine2 [expr {$hy + $::pad}]
    via 1 3 $hx $hy {*}$narrow
    area metal3 [expr {$hx - [lindex $narrow 0] / 2 - 0.07}] [expr {$hy - $::pad}] $spine2 [expr {$hy + $::pad}]
    lassign [terminal $gate $xgate $ygate top] tx ty
    via 1 2 $tx $ty {*}$narrow
    set left [expr {$spine2 - 0.45}]

    # Pair geometry from the device cell
    set strips [dict get $::shape($fet) strips]
    set heads [dict get $::shape($fet) top]
    lassign [dict get $::shape($fet) ring] ring_x1 ring_y1 ring_x2 ring_y2
    set first [lindex $strips 0 0]
    set last [lindex $strips end 0]
    set head_first [lindex $heads 0 0]
    set head_last [lindex $heads end 0]
    set head_y [lindex $heads 0 1]
    set strip_half [lindex $strips 0 2]

    # Straps 1.5 um wide, 0.2 um clear of the outer strips' metal1 (0.115 um
    # half width), so each outer strip lies 1.815 um inside its strap's edge
    set x [expr {$left - $first + 1.815}]
    set left1 $left
    set left2 [expr {$left1 + 1.5}]
    set right1 [expr {$x + $last + 0.315}]
    set right2 [expr {$right1 + 1.5}]

    # Place M1 with its ring's metal1 edge 0.1 um into the rail, and M2 on
    # M1's top ring edge (the two rings share one row of tap contacts, 0.17 um)
    set y1 [expr {$y - $ring_y1 - 0.1}]
    set y2 [expr {$y1 + ($ring_y2 - $ring_y1) - 0.17}]
    place $fet $x $y1
    place $fet $x $y2

    # Gate bus at both ends of each device: the heads' poly, li and metal1
    # joined into bars, with two more rows of poly contacts beyond the heads.
    # Offsets outward from a head's centre: the head is 0.33 um of poly
    # (0.165), its contact 0.17 um (0.085); the new contact rows start one
    # licon spacing out (0.085 + 0.17 = 0.255) and hold two 0.17 um rows at
    # 0.34 um pitch (to 0.765); mcon keeps 0.19 um from the head's mcon
    # (0.275); poly and li enclose the rows by 0.08 um (0.845), metal1 by
    # 0.06 um (0.825) and the head's own metal1 reaches 0.115 um inward
    foreach yd [list $y1 $y2] {
        foreach side {1 -1} {
            set yh [expr {$yd + $side * $head_y}]
            set near [expr {$yh - $side * 0.165}]
            area poly [expr {$x + $head_first - 0.165}] [expr {min($near, $yh + $side * 0.845)}] \
                [expr {$x + $head_last + 0.165}] [expr {max($near, $yh + $side * 0.845)}]
            set a [expr {$yh + $side * 0.255}]
            set b [expr {$yh + $side * 0.765}]
            area pc [expr {$x + $head_first - 0.085}] [expr {min($a, $b)}] [expr {$x + $head_last + 0.085}] [expr {max($a, $b)}]
            set a [expr {$yh - $side * 0.085}]
            set b [expr {$yh + $side * 0.845}]
            area locali [expr {$x + $head_first - 0.165}] [expr {min($a, $b)}] [expr {$x + $head_last + 0.165}] [expr {max($a, $b)}]
            set a [expr {$yh + $side * 0.275}]
            set b [expr {$yh + $side * 0.765}]
            area viali [expr {$x + $head_first - 0.085}] [expr {min($a, $b)}] [expr {$x + $head_last + 0.085}] [expr {max($a, $b)}]
            set a [expr {$yh - $side * 0.115}]
            set b [expr {$yh + $side * 0.825}]
            area metal1 $left1 [expr {min($a, $b)}] $right2 [expr {max($a, $b)}]
        }
        area metal1 $left1 [expr {$yd - $head_y - 0.825}] $left2 [expr {$yd + $head_y + 0.825}]
        area metal1 $right1 [expr {$yd - $head_y - 0.825}] $right2 [expr {$yd + $head_y + 0.825}]
    }

    # Feed both straps of each device from a metal3 bus through via stacks
    # 1 um across the strap. M1's bus is 2 um wide, 1 um below M1's centre
    # line, on stacks 3 um long that stay clear of the rail; M2's is 1 um
    # wide over its top bar (0.35 um out from the heads), on stacks 0.5 um
    # long, clear of the drain's via stack
    set buses {}
    foreach yb [list [expr {$y1 - 1.0}] [expr {$y2 + $head_y + 0.35}]] height {2.0 1.0} stack {3.0 0.5} {
        foreach xs [list [expr {($left1 + $left2) / 2}] [expr {($right1 + $right2) / 2}]] {
            via 1 3 $xs $yb 1.0 $stack
        }
        set box [list [expr {$left1 - 0.05}] [expr {$yb - $height / 2}] [expr {$right2 + 0.05}] [expr {$yb + $height / 2}]]
        area metal3 {*}$box
        lappend buses $box
    }

    # Drop each half strip to metal2: M1's even strips (source) below its
    # centre line, odd strips (cascode node) above; M2 the other way round.
    # Each via runs from 0.25 um off the centre line to 0.19 um short of the
    # strip's end, and its metal1 grows 0.03 um across the strip, the most
    # that the 0.48 um pitch allows.
    set length [expr {$strip_half - 0.44}]
    set centre [expr {0.25 + $length / 2}]
    set count [llength $strips]
    for {set index 0} {$index < $count} {incr index} {
        set xs [expr {$x + [lindex $strips $index 0]}]
        set side [expr {$index % 2 ? 1 : -1}]
        via 1 2 $xs [expr {$y1 + $side * $centre}] 0.26 $length 0.03 0.05
        via 1 2 $xs [expr {$y2 - $side * $centre}] 0.26 $length 0.03 0.05
    }

    # Metal2 plates 0.2 um past the outer strips and 0.2 um off the centre
    # lines: source 1 um down into the rail, cascode node across both
    # devices, drain bar over M2's upper half to 0.05 um past its vias' pads
    set plate1 [expr {$x + $first - 0.2}]
    set plate2 [expr {$x + $last + 0.2}]
    area metal2 $plate1 [expr {$y - 1.0}] $plate2 [expr {$y1 - 0.2}]
    area metal2 $plate1 [expr {$y1 + 0.2}] $plate2 [expr {$y2 - 0.2}]
    set bar [expr {$y2 + 0.2 + $length + 0.1}]
    area metal2 $plate1 [expr {$y2 + 0.2}] $plate2 $bar

    # Drain bar up to metal4 along its whole length, the pads flush with the bar
    via 2 4 [expr {($plate1 + $plate2) / 2}] [expr {$y2 + $centre}] [expr {$plate2 - $plate1 - 0.1}] $length
    set drain [list [expr {$plate1 - 0.05}] [expr {$y2 + 0.2}] [expr {$plate2 + 0.05}] [expr {$bar + 0.05}]]

    set outline [list [expr {min($left1, $x + $ring_x1)}] $y [expr {max($right2, $x + $ring_x2)}] [expr {$y2 + $ring_y2}]]

    # Bypass array 2 um above the pair, the resistor and floor: a metal4
    # strap 1 um wide from the left end of M2's gate bus, 0.5 um clear of the
    # drain's metal4, enters the top plate at least 2.5 um inside its right
    # edge, clear of the bottom plate's own metal4 strip
    lassign [lindex $buses 1] cx1 cy1 cx2 cy2
    set strap [expr {$cx1 + 0.55}]
    via 3 4 $strap [expr {($cy1 + $cy2) / 2}] 0.6 0.6
    lassign [dict get $::shape($bypass) extent] bx1 by1 bx2 by2
    lassign [dict get $::shape($bypass) plate] px1 py1 px2 py2
    set xbypass [expr {max($::edge + $bx2, $strap + 3.0 - $px2)}]
    set ybypass [expr {max($floor, $ty, [lindex $outline 3]) + 2.0 + $by2}]
    place $bypass $xbypass $ybypass
    lassign [terminal $bypass $xbypass $ybypass plate] px1 py1 px2 py2
    area metal4 [expr {$strap - 0.5}] $cy1 [expr {$strap + 0.5}] [expr {$py1 + 1.0}]

    # Its bottom plate down the left edge to the rail on metal3 2 um wide,
    # with a via2 array 1.5 um high in the rail
    lassign [terminal $bypass $xbypass $ybypass bottomplate] qx1 qy1 qx2 qy2
    area metal3 $qx1 1.0 [expr {$qx1 + 2.0}] [expr {$qy1 + 0.5}]
    via 2 3 [expr {$qx1 + 1.0}] 2.0 1.4 1.5

    return [dict create spine [list $spine1 0 $spine2 $hy] drain $drain outline $outline \
        bias [list $tx $ty] cascode [list $px1 $py2] top [expr {$ybypass + $by2}]]
}

# Ground rail along the bottom edge, with a via1 array 0.6 um inside its
# edges, and the stage's two bias lines up to the top edge, each 1 um wide:
# vb_cs on metal2 and vb_cas on metal4, 1 um inside the bypass plate. Ports
# are 0.4 um deep, ground on the bottom edge (the decoupling block) and bias
# on the top edge (the mirror).
set ::deep 0.4
proc frame {pair stage width height} {
    area metal1 0 0 $width $::rail
    area metal2 0 0 $width $::rail
    via 1 2 [expr {$width / 2}] [expr {$::rail / 2}] [expr {$width - 1.2}] [expr {$::rail - 1.2}]

    lassign [dict get $pair bias] tx ty
    lassign [dict get $pair cascode] bx1 by2
    area metal2 [expr {$tx - 0.5}] $ty [expr {$tx + 0.5}] $height
    area metal4 [expr {$bx1 + 1.0}] $by2 [expr {$bx1 + 2.0}] $height

    pin vss metal2 0 0 $width $::deep
    pin vb_cs$stage metal2 [expr {$tx - 0.5}] [expr {$height - $::deep}] [expr {$tx + 0.5}] $height
    pin vb_cas$stage metal4 [expr {$bx1 + 1.0}] [expr {$height - $::deep}] [expr {$bx1 + 2.0}] $height
}
