v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=power_down}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=iref}
T {Core NMOS, unit RF fingers (W 4 um, L 0.15 um)} -100 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M1[1:0]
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
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=n1}
C {devices/lab_pin.sym} -20 60 0 0 {name=l2 lab=n1}
C {devices/lab_pin.sym} 20 90 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 lab=vss}
T {1x device, diode: two unit fingers, because one} 60 20 0 0 0.25 0.25 {}
T {finger alone gave 6 % sigma of iref} 60 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=M2[63:0]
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
C {devices/lab_pin.sym} 620 30 0 1 {name=l5 lab=d2}
C {devices/lab_pin.sym} 580 60 0 0 {name=l6 lab=n1}
C {devices/lab_pin.sym} 620 90 0 1 {name=l7 lab=nr}
C {devices/lab_pin.sym} 620 60 0 1 {name=l8 lab=vss}
T {Kx device, K = 32: 64 unit fingers} 660 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=MO[75:0]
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
C {devices/lab_pin.sym} 1220 30 0 1 {name=l9 lab=do}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l10 lab=n1}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l11 lab=no}
C {devices/lab_pin.sym} 1220 60 0 1 {name=l12 lab=vss}
T {output copy: 76 fingers on RO = 64/76 of R1,} 1260 20 0 0 0.25 0.25 {}
T {so iref is 19/16 of the Kx branch and the block stays in 0.24 mA} 1260 50 0 0 0.25 0.25 {}
T {Core resistors, res_high_po} -100 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 280 0 0 {name=R1A
W=2.85
L=6.63
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 250 0 0 {name=l13 lab=nr}
C {devices/lab_pin.sym} 0 310 0 0 {name=l14 lab=r1m}
C {devices/lab_pin.sym} -20 280 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 280 0 0 {name=R1B
W=2.85
L=6.63
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 300 250 0 0 {name=l16 lab=r1m}
C {devices/lab_pin.sym} 300 310 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 280 280 0 0 {name=l18 lab=vss}
T {R1 in two halves, interleaved with RO;} 40 220 0 0 0.25 0.25 {}
T {sets about 68 uA in the Kx branch at tt} 40 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 800 280 0 0 {name=ROA
W=2.85
L=5.38
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 800 250 0 0 {name=l19 lab=no}
C {devices/lab_pin.sym} 800 310 0 0 {name=l20 lab=rom}
C {devices/lab_pin.sym} 780 280 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 280 0 0 {name=ROB
W=2.85
L=5.38
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1100 250 0 0 {name=l22 lab=rom}
C {devices/lab_pin.sym} 1100 310 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1080 280 0 0 {name=l24 lab=vss}
T {output copy of R1 at 64/76 of its value, heads included} 840 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1600 280 0 0 {name=RC
W=2.85
L=29.7
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1600 250 0 0 {name=l25 lab=c1}
C {devices/lab_pin.sym} 1600 310 0 0 {name=l26 lab=n1}
C {devices/lab_pin.sym} 1580 280 0 0 {name=l27 lab=vss}
T {output cascode gate c1 = n1 + I RC; sets MO and MCO} 1640 230 0 0 0.25 0.25 {}
T {about 0.1 V over Vdsat each at ss_cold 1.62 V, all the} 1640 260 0 0 0.25 0.25 {}
T {mirror's input diode leaves them} 1640 290 0 0 0.25 0.25 {}
T {Cascodes, W 8 um L 0.5 um units: hold the Kx and output drains apart from vdd} -100 400 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MC2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 0 1 {name=l28 lab=dp}
C {devices/lab_pin.sym} -20 500 0 0 {name=l29 lab=g2}
C {devices/lab_pin.sym} 20 530 0 1 {name=l30 lab=d2}
C {devices/lab_pin.sym} 20 500 0 1 {name=l31 lab=vss}
T {Kx cascode on g2; its source d2 falls with temperature,} 60 440 0 0 0.25 0.25 {}
T {which takes the Kx drain-induced rise out of iref;} 60 465 0 0 0.25 0.25 {}
T {one unit keeps the g2 load small for a fast wake-up} 60 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MCO[3:0]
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 470 0 1 {name=l32 lab=iref}
C {devices/lab_pin.sym} 580 500 0 0 {name=l33 lab=c1}
C {devices/lab_pin.sym} 620 530 0 1 {name=l34 lab=do}
C {devices/lab_pin.sym} 620 500 0 1 {name=l35 lab=vss}
T {output cascode, L 0.5 um for gain} 660 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MGA[3:0]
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l36 lab=g2}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l37 lab=g2}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l38 lab=gm}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l39 lab=vss}
T {upper g2 diode, same unit as MC2} 1260 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MGB[9:0]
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l40 lab=gm}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l41 lab=gm}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l43 lab=vss}
T {wide short diode: low Vgs keeps MPB saturated at ss_cold} 1860 470 0 0 0.25 0.25 {}
T {PMOS mirror, long channel} -100 620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MP1[3:0]
L=2
W=25.6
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
C {devices/lab_pin.sym} 20 750 0 1 {name=l44 lab=c1}
C {devices/lab_pin.sym} -20 720 0 0 {name=l45 lab=pg}
C {devices/lab_pin.sym} 20 690 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 20 720 0 1 {name=l47 lab=vdd}
T {1x side source; L 2 um keeps its supply error} 60 690 0 0 0.25 0.25 {}
T {under 0.5 % and the leakage low} 60 715 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 720 0 0 {name=MP2[3:0]
L=2
W=25.6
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
C {devices/lab_pin.sym} 620 750 0 1 {name=l48 lab=dp}
C {devices/lab_pin.sym} 580 720 0 0 {name=l49 lab=pg}
C {devices/lab_pin.sym} 620 690 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 620 720 0 1 {name=l51 lab=vdd}
T {Kx side, matched to MP1 instance by instance} 660 690 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 720 0 0 {name=MPB
L=2
W=3.2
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
C {devices/lab_pin.sym} 1220 750 0 1 {name=l52 lab=g2}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l53 lab=pg}
C {devices/lab_pin.sym} 1220 690 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l55 lab=vdd}
T {feeds the g2 stack, 1/32 of an MP1 row} 1260 690 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 720 0 0 {name=MF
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
C {devices/lab_pin.sym} 1820 690 0 1 {name=l56 lab=dp}
C {devices/lab_pin.sym} 1780 720 0 0 {name=l57 lab=dp}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l58 lab=pg}
C {devices/lab_pin.sym} 1820 720 0 1 {name=l59 lab=vss}
T {level shift that closes the Kx diode: dp sits} 1860 660 0 0 0.25 0.25 {}
T {one NMOS Vgs above pg, so MC2 keeps its headroom} 1860 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 720 0 0 {name=MFS
L=2
W=1.5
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
C {devices/lab_pin.sym} 2420 690 0 1 {name=l60 lab=pg}
C {devices/lab_pin.sym} 2380 720 0 0 {name=l61 lab=n1}
C {devices/lab_pin.sym} 2420 750 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 2420 720 0 1 {name=l63 lab=vss}
T {MF load, about 3.5 uA taken from the Kx branch;} 2460 660 0 0 0.25 0.25 {}
T {L 2 um keeps that share flat over the supply} 2460 685 0 0 0.25 0.25 {}
T {Start-up} -100 840 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 940 0 0 {name=MSU
L=8
W=0.42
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
C {devices/lab_pin.sym} 20 970 0 1 {name=l64 lab=x}
C {devices/lab_pin.sym} -20 940 0 0 {name=l65 lab=power_down}
C {devices/lab_pin.sym} 20 910 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 20 940 0 1 {name=l67 lab=vdd}
T {weak pull-up, its few uA is the only steady start-up current} 60 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 940 0 0 {name=MSX
L=0.15
W=2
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
C {devices/lab_pin.sym} 620 910 0 1 {name=l68 lab=x}
C {devices/lab_pin.sym} 580 940 0 0 {name=l69 lab=n1}
C {devices/lab_pin.sym} 620 970 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 620 940 0 1 {name=l71 lab=vss}
T {senses core current, overpowers MSU once running} 660 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 940 0 0 {name=MSK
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
C {devices/lab_pin.sym} 1220 910 0 1 {name=l72 lab=pg}
C {devices/lab_pin.sym} 1180 940 0 0 {name=l73 lab=x}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l74 lab=ks}
C {devices/lab_pin.sym} 1220 940 0 1 {name=l75 lab=vss}
T {kick: pulls the PMOS gate down while x is high} 1260 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 940 0 0 {name=MSE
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
C {devices/lab_pin.sym} 1820 910 0 1 {name=l76 lab=ks}
C {devices/lab_pin.sym} 1780 940 0 0 {name=l77 lab=pdb}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1820 940 0 1 {name=l79 lab=vss}
T {disables the kick in power-down} 1860 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 940 0 0 {name=MSP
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 970 0 1 {name=l80 lab=x}
C {devices/lab_pin.sym} 2380 940 0 0 {name=l81 lab=pdb}
C {devices/lab_pin.sym} 2420 910 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 2420 940 0 1 {name=l83 lab=vdd}
T {presets x high in power-down for a fast kick on release} 2460 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 940 0 0 {name=MSG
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
C {devices/lab_pin.sym} 3020 910 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 2980 940 0 0 {name=l85 lab=x}
C {devices/lab_pin.sym} 3020 970 0 1 {name=l86 lab=sg}
C {devices/lab_pin.sym} 3020 940 0 1 {name=l87 lab=vss}
T {lifts g2 while x is high, so MC2 conducts from the kick on} 3060 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 940 0 0 {name=MSH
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
C {devices/lab_pin.sym} 3620 910 0 1 {name=l88 lab=sg}
C {devices/lab_pin.sym} 3580 940 0 0 {name=l89 lab=pdb}
C {devices/lab_pin.sym} 3620 970 0 1 {name=l90 lab=g2}
C {devices/lab_pin.sym} 3620 940 0 1 {name=l91 lab=vss}
T {opens the g2 lift in power-down} 3660 910 0 0 0.25 0.25 {}
T {Power-down} -100 1060 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1160 0 0 {name=MPU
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
C {devices/lab_pin.sym} 20 1190 0 1 {name=l92 lab=pg}
C {devices/lab_pin.sym} -20 1160 0 0 {name=l93 lab=pdb}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 20 1160 0 1 {name=l95 lab=vdd}
T {pulls PMOS gate to vdd} 60 1130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1160 0 0 {name=MPD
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
C {devices/lab_pin.sym} 620 1130 0 1 {name=l96 lab=n1}
C {devices/lab_pin.sym} 580 1160 0 0 {name=l97 lab=power_down}
C {devices/lab_pin.sym} 620 1190 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 620 1160 0 1 {name=l99 lab=vss}
T {pulls NMOS gate to vss, c1 follows through RC} 660 1130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1160 0 0 {name=MIP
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
C {devices/lab_pin.sym} 1220 1190 0 1 {name=l100 lab=pdb}
C {devices/lab_pin.sym} 1180 1160 0 0 {name=l101 lab=power_down}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 1220 1160 0 1 {name=l103 lab=vdd}
T {inverter, small load} 1260 1130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1160 0 0 {name=MIN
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
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l104 lab=pdb}
C {devices/lab_pin.sym} 1780 1160 0 0 {name=l105 lab=power_down}
C {devices/lab_pin.sym} 1820 1190 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1820 1160 0 1 {name=l107 lab=vss}
T {inverter, small load} 1860 1130 0 0 0.25 0.25 {}
T {Core array dummies, unit RF fingers (W 4 um, L 0.15 um), all off} -100 1280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1380 0 0 {name=MDV[17:0]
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
C {devices/lab_pin.sym} 20 1350 0 1 {name=l200 lab=vss}
C {devices/lab_pin.sym} -20 1380 0 0 {name=l201 lab=vss}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l202 lab=vss}
C {devices/lab_pin.sym} 20 1380 0 1 {name=l203 lab=vss}
T {row ends, gate and both sides on vss} 60 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1380 0 0 {name=MDO[7:0]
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
C {devices/lab_pin.sym} 620 1350 0 1 {name=l204 lab=no}
C {devices/lab_pin.sym} 580 1380 0 0 {name=l205 lab=vss}
C {devices/lab_pin.sym} 620 1410 0 1 {name=l206 lab=vss}
C {devices/lab_pin.sym} 620 1380 0 1 {name=l207 lab=vss}
T {next to an output-copy or 1x group end, gate on vss} 660 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1380 0 0 {name=MDR[3:0]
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
C {devices/lab_pin.sym} 1220 1350 0 1 {name=l208 lab=nr}
C {devices/lab_pin.sym} 1180 1380 0 0 {name=l209 lab=vss}
C {devices/lab_pin.sym} 1220 1410 0 1 {name=l210 lab=vss}
C {devices/lab_pin.sym} 1220 1380 0 1 {name=l211 lab=vss}
T {next to a Kx group end, gate on vss} 1260 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1380 0 0 {name=MDI[27:0]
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
C {devices/lab_pin.sym} 1820 1350 0 1 {name=l212 lab=no}
C {devices/lab_pin.sym} 1780 1380 0 0 {name=l213 lab=nr}
C {devices/lab_pin.sym} 1820 1410 0 1 {name=l214 lab=nr}
C {devices/lab_pin.sym} 1820 1380 0 1 {name=l215 lab=vss}
T {between Kx and output-copy groups; nr and no sit at one potential} 1860 1340 0 0 0.25 0.25 {}
