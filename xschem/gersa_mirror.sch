v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=iref}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=power_down}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=fast_charge}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=stage_enable}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vb_cs1}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vb_cas1}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vb_cs2}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vb_cas2}
T {Control inverters} -100 -10 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 90 0 0 {name=MIpdbp
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 120 0 1 {name=l1 lab=pdb}
C {devices/lab_pin.sym} -20 90 0 0 {name=l2 lab=power_down}
C {devices/lab_pin.sym} 20 60 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 90 0 1 {name=l4 lab=vdd}
T {inverter, drives switch gates only} -60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 90 0 0 {name=MIpdbn
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 60 0 1 {name=l5 lab=pdb}
C {devices/lab_pin.sym} 340 90 0 0 {name=l6 lab=power_down}
C {devices/lab_pin.sym} 380 120 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 380 90 0 1 {name=l8 lab=vss}
T {inverter, drives switch gates only} 300 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 90 0 0 {name=MIfcbp
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 120 0 1 {name=l9 lab=fcb}
C {devices/lab_pin.sym} 700 90 0 0 {name=l10 lab=fast_charge}
C {devices/lab_pin.sym} 740 60 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 740 90 0 1 {name=l12 lab=vdd}
T {inverter, drives switch gates only} 660 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 90 0 0 {name=MIfcbn
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 60 0 1 {name=l13 lab=fcb}
C {devices/lab_pin.sym} 1060 90 0 0 {name=l14 lab=fast_charge}
C {devices/lab_pin.sym} 1100 120 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1100 90 0 1 {name=l16 lab=vss}
T {inverter, drives switch gates only} 1020 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 90 0 0 {name=MIsebp
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 120 0 1 {name=l17 lab=seb}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l18 lab=stage_enable}
C {devices/lab_pin.sym} 1460 60 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1460 90 0 1 {name=l20 lab=vdd}
T {inverter, drives switch gates only} 1380 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 90 0 0 {name=MIsebn
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 60 0 1 {name=l21 lab=seb}
C {devices/lab_pin.sym} 1780 90 0 0 {name=l22 lab=stage_enable}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l24 lab=vss}
T {inverter, drives switch gates only} 1740 130 0 0 0.2 0.2 {}
T {Reference diode at iref} -100 370 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 470 0 0 {name=MD[3:0]
L=0.5
W=12.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 500 0 1 {name=l25 lab=iref}
C {devices/lab_pin.sym} -20 470 0 0 {name=l26 lab=iref}
C {devices/lab_pin.sym} 20 440 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 470 0 1 {name=l28 lab=vdd}
T {four 20 uA diodes, L long for leakage} -60 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 470 0 0 {name=MDU
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 500 0 1 {name=l29 lab=iref}
C {devices/lab_pin.sym} 340 470 0 0 {name=l30 lab=pdb}
C {devices/lab_pin.sym} 380 440 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 380 470 0 1 {name=l32 lab=vdd}
T {turns every PMOS copy off in power-down} 300 510 0 0 0.2 0.2 {}
T {Stage 1 replica, 1:40 copy of the cascode stack} -100 750 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 850 0 0 {name=MR1p[3:0]
L=0.5
W=6.9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 880 0 1 {name=l33 lab=r1}
C {devices/lab_pin.sym} -20 850 0 0 {name=l34 lab=iref}
C {devices/lab_pin.sym} 20 820 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 850 0 1 {name=l36 lab=vdd}
T {4 sources of 6.9 um: 43.1 uA at 80 uA iref, the replica's systematic error taken out of its ratio} -60 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 850 0 0 {name=MR1c
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 820 0 1 {name=l37 lab=r1}
C {devices/lab_pin.sym} 340 850 0 0 {name=l38 lab=vb_cas1}
C {devices/lab_pin.sym} 380 880 0 1 {name=l39 lab=t1}
C {devices/lab_pin.sym} 380 850 0 1 {name=l40 lab=vss}
T {unit RF finger, replica cascode} 300 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 850 0 0 {name=MR1s
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 820 0 1 {name=l41 lab=t1}
C {devices/lab_pin.sym} 700 850 0 0 {name=l42 lab=r1}
C {devices/lab_pin.sym} 740 880 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 740 850 0 1 {name=l44 lab=vss}
T {unit RF finger, replica common source, 1:40 of the stage} 660 890 0 0 0.2 0.2 {}
T {Stage 1 cascode bias} -100 1130 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1230 0 0 {name=MC1p[1:0]
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1260 0 1 {name=l45 lab=vb_cas1}
C {devices/lab_pin.sym} -20 1230 0 0 {name=l46 lab=iref}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l48 lab=vdd}
T {two 12.5 uA sources, 25 uA branch} -60 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1230 0 0 {name=MC1d
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 1200 0 1 {name=l49 lab=vb_cas1}
C {devices/lab_pin.sym} 340 1230 0 0 {name=l50 lab=vb_cas1}
C {devices/lab_pin.sym} 380 1260 0 1 {name=l51 lab=k1}
C {devices/lab_pin.sym} 380 1230 0 1 {name=l52 lab=vss}
T {unit RF finger diode, tracks the cascode Vgs} 300 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 1230 0 0 {name=RC1
W=0.69
L=30.7
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 720 1200 0 0 {name=l53 lab=k1}
C {devices/lab_pin.sym} 720 1260 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 700 1230 0 0 {name=l55 lab=vss}
T {sets the common-source Vds} 660 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1230 0 0 {name=MC1b[7:0]
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 1260 0 1 {name=l56 lab=bs1}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l57 lab=iref}
C {devices/lab_pin.sym} 1100 1200 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1100 1230 0 1 {name=l59 lab=vdd}
T {eight 12.5 uA sources, 100 uA boost charges the bypass MIM} 1020 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1230 0 0 {name=MC1s
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 1260 0 1 {name=l60 lab=vbb1}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l61 lab=fcb}
C {devices/lab_pin.sym} 1460 1200 0 1 {name=l62 lab=bs1}
C {devices/lab_pin.sym} 1460 1230 0 1 {name=l63 lab=vdd}
T {boost enable on the drain side, wide so its drop leaves the sources matched} 1380 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1230 0 0 {name=MC1e[3:0]
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l64 lab=vbb1}
C {devices/lab_pin.sym} 1780 1230 0 0 {name=l65 lab=vbb1}
C {devices/lab_pin.sym} 1820 1260 0 1 {name=l66 lab=kb1}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l67 lab=vss}
T {boost diode, 4x the nominal one} 1740 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 1230 0 0 {name=RC1b[3:0]
W=0.69
L=31
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2160 1200 0 0 {name=l68 lab=kb1}
C {devices/lab_pin.sym} 2160 1260 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 2140 1230 0 0 {name=l70 lab=vss}
T {four copies of RC in parallel, about 1 % longer for the boost sources' lower drain voltage} 2100 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1490 0 0 {name=MC1tn
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1460 0 1 {name=l71 lab=vbb1}
C {devices/lab_pin.sym} -20 1490 0 0 {name=l72 lab=fast_charge}
C {devices/lab_pin.sym} 20 1520 0 1 {name=l73 lab=vb_cas1}
C {devices/lab_pin.sym} 20 1490 0 1 {name=l74 lab=vss}
T {boost gate, NMOS half: conducts while vb_cas is still low} -60 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1490 0 0 {name=MC1tp
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 1520 0 1 {name=l75 lab=vb_cas1}
C {devices/lab_pin.sym} 340 1490 0 0 {name=l76 lab=fcb}
C {devices/lab_pin.sym} 380 1460 0 1 {name=l77 lab=vbb1}
C {devices/lab_pin.sym} 380 1490 0 1 {name=l78 lab=vdd}
T {boost gate, PMOS half: only this gate touches vb_cas, so opening it injects little charge} 300 1530 0 0 0.2 0.2 {}
T {Stage 1 filter and switches} -100 1770 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 1870 0 0 {name=RF1
W=0.35
L=0.8
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 1840 0 0 {name=l79 lab=r1}
C {devices/lab_pin.sym} 0 1900 0 0 {name=l80 lab=f1}
C {devices/lab_pin.sym} -20 1870 0 0 {name=l81 lab=vss}
T {1 kohm: about 13 ns for the driver's bias after fast_charge opens at ss_cold} -60 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1870 0 0 {name=CF1[1:0] model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 1840 0 0 {name=l82 lab=f1}
C {devices/lab_pin.sym} 360 1900 0 0 {name=l83 lab=vss}
T {2 MIM units of about 1 pF, half the first circuit's, so ENABLE can refill them} 300 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1870 0 0 {name=MF1n
L=0.15
W=48
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1840 0 1 {name=l84 lab=r1}
C {devices/lab_pin.sym} 700 1870 0 0 {name=l85 lab=fast_charge}
C {devices/lab_pin.sym} 740 1900 0 1 {name=l86 lab=f1}
C {devices/lab_pin.sym} 740 1870 0 1 {name=l87 lab=vss}
T {fast-charge gate, 6 x 8 um: refills the filter within ENABLE at mid-rail at ss_cold} 660 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1870 0 0 {name=MF1p
L=0.15
W=96
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 1900 0 1 {name=l88 lab=f1}
C {devices/lab_pin.sym} 1060 1870 0 0 {name=l89 lab=fcb}
C {devices/lab_pin.sym} 1100 1840 0 1 {name=l90 lab=r1}
C {devices/lab_pin.sym} 1100 1870 0 1 {name=l91 lab=vdd}
T {fast-charge gate, PMOS half} 1020 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1870 0 0 {name=ME1n
L=0.15
W=96
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 1840 0 1 {name=l92 lab=f1}
C {devices/lab_pin.sym} 1420 1870 0 0 {name=l93 lab=stage_enable}
C {devices/lab_pin.sym} 1460 1900 0 1 {name=l94 lab=vb_cs1}
C {devices/lab_pin.sym} 1460 1870 0 1 {name=l95 lab=vss}
T {enable switch, 12 x 8 um: both halves have about 0.1 V of overdrive at mid-rail at ss_cold} 1380 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1870 0 0 {name=ME1p
L=0.15
W=192
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 1900 0 1 {name=l96 lab=vb_cs1}
C {devices/lab_pin.sym} 1780 1870 0 0 {name=l97 lab=seb}
C {devices/lab_pin.sym} 1820 1840 0 1 {name=l98 lab=f1}
C {devices/lab_pin.sym} 1820 1870 0 1 {name=l99 lab=vdd}
T {enable switch, PMOS half} 1740 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1870 0 0 {name=ME1d
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 1840 0 1 {name=l100 lab=vb_cs1}
C {devices/lab_pin.sym} 2140 1870 0 0 {name=l101 lab=seb}
C {devices/lab_pin.sym} 2180 1900 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 2180 1870 0 1 {name=l103 lab=vss}
T {holds vb_cs at vss while disabled} 2100 1910 0 0 0.2 0.2 {}
T {Stage 2 replica, 1:40 copy of the cascode stack} -100 2150 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2250 0 0 {name=MR2p[10:0]
L=0.5
W=6.9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2280 0 1 {name=l104 lab=r2}
C {devices/lab_pin.sym} -20 2250 0 0 {name=l105 lab=iref}
C {devices/lab_pin.sym} 20 2220 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 20 2250 0 1 {name=l107 lab=vdd}
T {11 sources of 6.9 um: 118.6 uA at 80 uA iref, the replica's systematic error taken out of its ratio} -60 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2250 0 0 {name=MR2c[2:0]
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 2220 0 1 {name=l108 lab=r2}
C {devices/lab_pin.sym} 340 2250 0 0 {name=l109 lab=vb_cas2}
C {devices/lab_pin.sym} 380 2280 0 1 {name=l110 lab=t2}
C {devices/lab_pin.sym} 380 2250 0 1 {name=l111 lab=vss}
T {unit RF finger, replica cascode} 300 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2250 0 0 {name=MR2s[2:0]
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 2220 0 1 {name=l112 lab=t2}
C {devices/lab_pin.sym} 700 2250 0 0 {name=l113 lab=r2}
C {devices/lab_pin.sym} 740 2280 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 740 2250 0 1 {name=l115 lab=vss}
T {unit RF finger, replica common source, 1:40 of the stage} 660 2290 0 0 0.2 0.2 {}
T {Stage 2 cascode bias} -100 2530 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2630 0 0 {name=MC2p[1:0]
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2660 0 1 {name=l116 lab=vb_cas2}
C {devices/lab_pin.sym} -20 2630 0 0 {name=l117 lab=iref}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l119 lab=vdd}
T {two 12.5 uA sources, 25 uA branch} -60 2670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2630 0 0 {name=MC2d
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 2600 0 1 {name=l120 lab=vb_cas2}
C {devices/lab_pin.sym} 340 2630 0 0 {name=l121 lab=vb_cas2}
C {devices/lab_pin.sym} 380 2660 0 1 {name=l122 lab=k2}
C {devices/lab_pin.sym} 380 2630 0 1 {name=l123 lab=vss}
T {unit RF finger diode, tracks the cascode Vgs} 300 2670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 2630 0 0 {name=RC2
W=0.69
L=46
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 720 2600 0 0 {name=l124 lab=k2}
C {devices/lab_pin.sym} 720 2660 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 700 2630 0 0 {name=l126 lab=vss}
T {1.5 times RC1: the driver's common-source Vds must hold its -3 dBm swing out of triode at ss_cold} 660 2670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2630 0 0 {name=MC2b[7:0]
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 2660 0 1 {name=l127 lab=bs2}
C {devices/lab_pin.sym} 1060 2630 0 0 {name=l128 lab=iref}
C {devices/lab_pin.sym} 1100 2600 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1100 2630 0 1 {name=l130 lab=vdd}
T {eight 12.5 uA sources, 100 uA boost charges the bypass MIM} 1020 2670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2630 0 0 {name=MC2s
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 2660 0 1 {name=l131 lab=vbb2}
C {devices/lab_pin.sym} 1420 2630 0 0 {name=l132 lab=fcb}
C {devices/lab_pin.sym} 1460 2600 0 1 {name=l133 lab=bs2}
C {devices/lab_pin.sym} 1460 2630 0 1 {name=l134 lab=vdd}
T {boost enable on the drain side, wide so its drop leaves the sources matched} 1380 2670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2630 0 0 {name=MC2e[3:0]
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 2600 0 1 {name=l135 lab=vbb2}
C {devices/lab_pin.sym} 1780 2630 0 0 {name=l136 lab=vbb2}
C {devices/lab_pin.sym} 1820 2660 0 1 {name=l137 lab=kb2}
C {devices/lab_pin.sym} 1820 2630 0 1 {name=l138 lab=vss}
T {boost diode, 4x the nominal one} 1740 2670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 2630 0 0 {name=RC2b[3:0]
W=0.69
L=46.35
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2160 2600 0 0 {name=l139 lab=kb2}
C {devices/lab_pin.sym} 2160 2660 0 0 {name=l140 lab=vss}
C {devices/lab_pin.sym} 2140 2630 0 0 {name=l141 lab=vss}
T {four copies of RC in parallel, about 1 % longer for the boost sources' lower drain voltage} 2100 2670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2890 0 0 {name=MC2tn
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2860 0 1 {name=l142 lab=vbb2}
C {devices/lab_pin.sym} -20 2890 0 0 {name=l143 lab=fast_charge}
C {devices/lab_pin.sym} 20 2920 0 1 {name=l144 lab=vb_cas2}
C {devices/lab_pin.sym} 20 2890 0 1 {name=l145 lab=vss}
T {boost gate, NMOS half: conducts while vb_cas is still low} -60 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 2890 0 0 {name=MC2tp
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 2920 0 1 {name=l146 lab=vb_cas2}
C {devices/lab_pin.sym} 340 2890 0 0 {name=l147 lab=fcb}
C {devices/lab_pin.sym} 380 2860 0 1 {name=l148 lab=vbb2}
C {devices/lab_pin.sym} 380 2890 0 1 {name=l149 lab=vdd}
T {boost gate, PMOS half: only this gate touches vb_cas, so opening it injects little charge} 300 2930 0 0 0.2 0.2 {}
T {Stage 2 filter and switches} -100 3170 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 3270 0 0 {name=RF2
W=0.35
L=0.8
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 3240 0 0 {name=l150 lab=r2}
C {devices/lab_pin.sym} 0 3300 0 0 {name=l151 lab=f2}
C {devices/lab_pin.sym} -20 3270 0 0 {name=l152 lab=vss}
T {1 kohm: about 13 ns for the driver's bias after fast_charge opens at ss_cold} -60 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 3270 0 0 {name=CF2[3:0] model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 3240 0 0 {name=l153 lab=f2}
C {devices/lab_pin.sym} 360 3300 0 0 {name=l154 lab=vss}
T {4 MIM units of about 1 pF, half the first circuit's, so ENABLE can refill them} 300 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 3270 0 0 {name=MF2n
L=0.15
W=48
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 3240 0 1 {name=l155 lab=r2}
C {devices/lab_pin.sym} 700 3270 0 0 {name=l156 lab=fast_charge}
C {devices/lab_pin.sym} 740 3300 0 1 {name=l157 lab=f2}
C {devices/lab_pin.sym} 740 3270 0 1 {name=l158 lab=vss}
T {fast-charge gate, 6 x 8 um: refills the filter within ENABLE at mid-rail at ss_cold} 660 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 3270 0 0 {name=MF2p
L=0.15
W=96
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 3300 0 1 {name=l159 lab=f2}
C {devices/lab_pin.sym} 1060 3270 0 0 {name=l160 lab=fcb}
C {devices/lab_pin.sym} 1100 3240 0 1 {name=l161 lab=r2}
C {devices/lab_pin.sym} 1100 3270 0 1 {name=l162 lab=vdd}
T {fast-charge gate, PMOS half} 1020 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 3270 0 0 {name=ME2n
L=0.15
W=96
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 3240 0 1 {name=l163 lab=f2}
C {devices/lab_pin.sym} 1420 3270 0 0 {name=l164 lab=stage_enable}
C {devices/lab_pin.sym} 1460 3300 0 1 {name=l165 lab=vb_cs2}
C {devices/lab_pin.sym} 1460 3270 0 1 {name=l166 lab=vss}
T {enable switch, 12 x 8 um: both halves have about 0.1 V of overdrive at mid-rail at ss_cold} 1380 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3270 0 0 {name=ME2p
L=0.15
W=192
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 3300 0 1 {name=l167 lab=vb_cs2}
C {devices/lab_pin.sym} 1780 3270 0 0 {name=l168 lab=seb}
C {devices/lab_pin.sym} 1820 3240 0 1 {name=l169 lab=f2}
C {devices/lab_pin.sym} 1820 3270 0 1 {name=l170 lab=vdd}
T {enable switch, PMOS half} 1740 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 3270 0 0 {name=ME2d
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 3240 0 1 {name=l171 lab=vb_cs2}
C {devices/lab_pin.sym} 2140 3270 0 0 {name=l172 lab=seb}
C {devices/lab_pin.sym} 2180 3300 0 1 {name=l173 lab=vss}
C {devices/lab_pin.sym} 2180 3270 0 1 {name=l174 lab=vss}
T {holds vb_cs at vss while disabled} 2100 3310 0 0 0.2 0.2 {}
T {Power-down pull-downs} -100 3550 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3650 0 0 {name=MZr1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3620 0 1 {name=l175 lab=r1}
C {devices/lab_pin.sym} -20 3650 0 0 {name=l176 lab=power_down}
C {devices/lab_pin.sym} 20 3680 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 20 3650 0 1 {name=l178 lab=vss}
T {pull-down, no DC load} -60 3690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 3650 0 0 {name=MZf1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 3620 0 1 {name=l179 lab=f1}
C {devices/lab_pin.sym} 340 3650 0 0 {name=l180 lab=power_down}
C {devices/lab_pin.sym} 380 3680 0 1 {name=l181 lab=vss}
C {devices/lab_pin.sym} 380 3650 0 1 {name=l182 lab=vss}
T {pull-down, no DC load} 300 3690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 3650 0 0 {name=MZvbcs1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 3620 0 1 {name=l183 lab=vb_cs1}
C {devices/lab_pin.sym} 700 3650 0 0 {name=l184 lab=power_down}
C {devices/lab_pin.sym} 740 3680 0 1 {name=l185 lab=vss}
C {devices/lab_pin.sym} 740 3650 0 1 {name=l186 lab=vss}
T {pull-down, no DC load} 660 3690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 3650 0 0 {name=MZvbcas1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 3620 0 1 {name=l187 lab=vb_cas1}
C {devices/lab_pin.sym} 1060 3650 0 0 {name=l188 lab=power_down}
C {devices/lab_pin.sym} 1100 3680 0 1 {name=l189 lab=vss}
C {devices/lab_pin.sym} 1100 3650 0 1 {name=l190 lab=vss}
T {pull-down, no DC load} 1020 3690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 3650 0 0 {name=MZr2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 3620 0 1 {name=l191 lab=r2}
C {devices/lab_pin.sym} 1420 3650 0 0 {name=l192 lab=power_down}
C {devices/lab_pin.sym} 1460 3680 0 1 {name=l193 lab=vss}
C {devices/lab_pin.sym} 1460 3650 0 1 {name=l194 lab=vss}
T {pull-down, no DC load} 1380 3690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3650 0 0 {name=MZf2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 3620 0 1 {name=l195 lab=f2}
C {devices/lab_pin.sym} 1780 3650 0 0 {name=l196 lab=power_down}
C {devices/lab_pin.sym} 1820 3680 0 1 {name=l197 lab=vss}
C {devices/lab_pin.sym} 1820 3650 0 1 {name=l198 lab=vss}
T {pull-down, no DC load} 1740 3690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 3650 0 0 {name=MZvbcs2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 3620 0 1 {name=l199 lab=vb_cs2}
C {devices/lab_pin.sym} 2140 3650 0 0 {name=l200 lab=power_down}
C {devices/lab_pin.sym} 2180 3680 0 1 {name=l201 lab=vss}
C {devices/lab_pin.sym} 2180 3650 0 1 {name=l202 lab=vss}
T {pull-down, no DC load} 2100 3690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3910 0 0 {name=MZvbcas2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3880 0 1 {name=l203 lab=vb_cas2}
C {devices/lab_pin.sym} -20 3910 0 0 {name=l204 lab=power_down}
C {devices/lab_pin.sym} 20 3940 0 1 {name=l205 lab=vss}
C {devices/lab_pin.sym} 20 3910 0 1 {name=l206 lab=vss}
T {pull-down, no DC load} -60 3950 0 0 0.2 0.2 {}
T {Replica dummies} -100 4170 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4270 0 0 {name=MR1edge
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 4240 0 1 {name=l207 lab=r1}
C {devices/lab_pin.sym} -20 4270 0 0 {name=l208 lab=vss}
C {devices/lab_pin.sym} 20 4300 0 1 {name=l209 lab=vss}
C {devices/lab_pin.sym} 20 4270 0 1 {name=l210 lab=vss}
T {dummy gate beside the last replica strip, on r1} -60 4310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 4270 0 0 {name=MR1dummy[14:0]
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 4240 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 340 4270 0 0 {name=l212 lab=vss}
C {devices/lab_pin.sym} 380 4300 0 1 {name=l213 lab=vss}
C {devices/lab_pin.sym} 380 4270 0 1 {name=l214 lab=vss}
T {the other dummy gates of the stage 1 replica strip} 300 4310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 4270 0 0 {name=MR2edge
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 4240 0 1 {name=l215 lab=r2}
C {devices/lab_pin.sym} 700 4270 0 0 {name=l216 lab=vss}
C {devices/lab_pin.sym} 740 4300 0 1 {name=l217 lab=vss}
C {devices/lab_pin.sym} 740 4270 0 1 {name=l218 lab=vss}
T {dummy gate beside the last replica strip, on r2} 660 4310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 4270 0 0 {name=MR2dummy[30:0]
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 4240 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 1060 4270 0 0 {name=l220 lab=vss}
C {devices/lab_pin.sym} 1100 4300 0 1 {name=l221 lab=vss}
C {devices/lab_pin.sym} 1100 4270 0 1 {name=l222 lab=vss}
T {the other dummy gates of the stage 2 replica strip} 1020 4310 0 0 0.2 0.2 {}
