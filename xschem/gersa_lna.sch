v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -560 -440 0 0 {name=p1 lab=in_match}
C {devices/iopin.sym} -560 -410 0 0 {name=p2 lab=gate1}
C {devices/iopin.sym} -560 -380 0 0 {name=p3 lab=drain1}
C {devices/iopin.sym} -560 -350 0 0 {name=p4 lab=vb_cs1}
C {devices/iopin.sym} -560 -320 0 0 {name=p5 lab=vb_cas1}
C {devices/iopin.sym} -560 -290 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -240 0 0 {name=M2
W=160
L=0.15
nf=40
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
T {cascode, same 40 fingers as M1 so both run at one current density} 490 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=M1
W=160
L=0.15
nf=40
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
T {40 fingers of 4/0.15 at 50 uA each: 2.0 mA, gm about 26 mS} 490 -80 0 0 0.2 0.2 {}
N 420 -210 420 -70 {lab=cas_src}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -240 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -240 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {2 x 25 um: 2.5 pF, 26 ohm at 2.44 GHz on the cascode gate} 100 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 60 0 0 {name=R1
W=0.69
L=3.13
model=res_high_po
spiceprefix=X
mult=1}
T {2.0 kohm, kept low because the gate charges Cin: within 3 mV 60 ns after enable at ss_cold} 160 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 60 0 0 {name=C3 model=cap_mim_m3_1 W=12.5 L=12.5 MF=1 spiceprefix=X}
T {0.32 pF: with Cin, the gate and its drawn bus, the shunt C of the L-section} -320 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -100 60 0 0 {name=R2
W=5.73
L=3
model=res_high_po
spiceprefix=X
mult=1}
T {243 ohm: the real part seen through the L-section, loaded Q 2.1} -140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -240 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -240 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -240 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {3 x 30 um: 5.5 pF, 12 ohm at 2.44 GHz against the 124 ohm load} 1160 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 20 0 0 {name=R3
W=5.73
L=3.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1320 20 0 0 {name=R4
W=5.73
L=3.1
model=res_high_po
spiceprefix=X
mult=1}
T {2 x 248 ohm in parallel: 124 ohm sets the gain with gm,} 1180 80 0 0 0.2 0.2 {}
T {and both follow the bias resistor} 1180 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l1 sig_type=std_logic lab=drain1}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l2 sig_type=std_logic lab=vb_cas1}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l3 sig_type=std_logic lab=cas_src}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l5 sig_type=std_logic lab=cas_src}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l6 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 -270 0 1 {name=l9 sig_type=std_logic lab=vb_cas1}
C {devices/lab_pin.sym} 160 -210 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 -270 0 1 {name=l11 sig_type=std_logic lab=vb_cas1}
C {devices/lab_pin.sym} 240 -210 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 30 0 1 {name=l13 sig_type=std_logic lab=vb_cs1}
C {devices/lab_pin.sym} 200 90 0 1 {name=l14 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 180 60 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -300 30 0 1 {name=l16 sig_type=std_logic lab=in_match}
C {devices/lab_pin.sym} -300 90 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 30 0 1 {name=l18 sig_type=std_logic lab=in_match}
C {devices/lab_pin.sym} -100 90 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -120 60 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 -270 0 1 {name=l21 sig_type=std_logic lab=drain1}
C {devices/lab_pin.sym} 1200 -210 0 1 {name=l22 sig_type=std_logic lab=load_mid}
C {devices/lab_pin.sym} 1280 -270 0 1 {name=l23 sig_type=std_logic lab=drain1}
C {devices/lab_pin.sym} 1280 -210 0 1 {name=l24 sig_type=std_logic lab=load_mid}
C {devices/lab_pin.sym} 1360 -270 0 1 {name=l25 sig_type=std_logic lab=drain1}
C {devices/lab_pin.sym} 1360 -210 0 1 {name=l26 sig_type=std_logic lab=load_mid}
C {devices/lab_pin.sym} 1220 -10 0 1 {name=l27 sig_type=std_logic lab=load_mid}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 20 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -10 0 1 {name=l30 sig_type=std_logic lab=load_mid}
C {devices/lab_pin.sym} 1320 50 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 20 0 0 {name=l32 sig_type=std_logic lab=vss}
