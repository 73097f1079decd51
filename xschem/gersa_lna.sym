v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -60 130 -60 {}
L 4 130 -60 130 60 {}
L 4 130 60 -130 60 {}
L 4 -130 60 -130 -60 {}
L 4 -150 -40 -130 -40 {}
L 4 -150 -20 -130 -20 {}
L 4 130 -40 150 -40 {}
L 4 -150 20 -130 20 {}
L 4 -150 40 -130 40 {}
L 4 0 60 0 80 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=in_match dir=inout}
B 5 -152.5 -22.5 -147.5 -17.5 {name=gate1 dir=inout}
B 5 147.5 -42.5 152.5 -37.5 {name=drain1 dir=inout}
B 5 -152.5 17.5 -147.5 22.5 {name=vb_cs1 dir=inout}
B 5 -152.5 37.5 -147.5 42.5 {name=vb_cas1 dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} 135 -75 0 0 0.2 0.2 {}
T {in_match} -125 -46 0 0 0.15 0.15 {}
T {gate1} -125 -26 0 0 0.15 0.15 {}
T {drain1} 125 -46 0 1 0.15 0.15 {}
T {vb_cs1} -125 14 0 0 0.15 0.15 {}
T {vb_cas1} -125 34 0 0 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
