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
L 4 80 -10 80 210 {}
L 4 80 210 -80 210 {}
L 4 -80 210 -80 -10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
L 4 -100 10 -80 10 {}
T {vdd} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
L 4 -100 30 -80 30 {}
T {vss} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=iref dir=inout}
L 4 -100 50 -80 50 {}
T {iref} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=power_down dir=inout}
L 4 -100 70 -80 70 {}
T {power_down} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=fast_charge dir=inout}
L 4 -100 90 -80 90 {}
T {fast_charge} -75 84 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=stage_enable dir=inout}
L 4 -100 110 -80 110 {}
T {stage_enable} -75 104 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=vb_cs1 dir=inout}
L 4 -100 130 -80 130 {}
T {vb_cs1} -75 124 0 0 0.15 0.15 {}
B 5 -102.5 147.5 -97.5 152.5 {name=vb_cas1 dir=inout}
L 4 -100 150 -80 150 {}
T {vb_cas1} -75 144 0 0 0.15 0.15 {}
B 5 -102.5 167.5 -97.5 172.5 {name=vb_cs2 dir=inout}
L 4 -100 170 -80 170 {}
T {vb_cs2} -75 164 0 0 0.15 0.15 {}
B 5 -102.5 187.5 -97.5 192.5 {name=vb_cas2 dir=inout}
L 4 -100 190 -80 190 {}
T {vb_cas2} -75 184 0 0 0.15 0.15 {}
T {@symname} -40 215 0 0 0.2 0.2 {}
T {@name} -80 -30 0 0 0.2 0.2 {}
