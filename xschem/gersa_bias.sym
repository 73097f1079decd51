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
L 4 -80 -10 80 -10 {}
L 4 80 -10 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
L 4 -100 10 -80 10 {}
T {vdd} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
L 4 -100 30 -80 30 {}
T {vss} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=power_down dir=inout}
L 4 -100 50 -80 50 {}
T {power_down} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=iref dir=inout}
L 4 -100 70 -80 70 {}
T {iref} -75 64 0 0 0.15 0.15 {}
T {@symname} -40 95 0 0 0.2 0.2 {}
T {@name} -80 -30 0 0 0.2 0.2 {}
