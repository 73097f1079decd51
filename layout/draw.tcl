# GERSA drawing procedures

# Draw one kit device into its own cell, all coordinates in um
proc device {name type params} {
    load $name
    set merged [dict merge [sky130::${type}_defaults] $params]
    sky130::${type}_check $merged
    sky130::${type}_draw $merged
    property library sky130
    property gencell $type
    property parameters $merged
    save $name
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
