v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=gate2}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=drain2}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=rf_out}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=vb_cs2}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vb_cas2}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vss}
T {Driver cascode} -100 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M2
L=0.15
W=480
nf=120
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
C {lab_pin.sym} 20 -330 0 0 {name=l7 sig_type=std_logic lab=drain2}
C {lab_pin.sym} -20 -300 0 0 {name=l8 sig_type=std_logic lab=vb_cas2}
C {lab_pin.sym} 20 -270 0 0 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 -300 0 0 {name=l10 sig_type=std_logic lab=vss}
T {120 x 4/0.15 fingers as M1, so the 3+3 finger replica copies the stack at 1:40} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1
L=0.15
W=480
nf=120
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
C {lab_pin.sym} 20 -130 0 0 {name=l11 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 -100 0 0 {name=l12 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 20 -70 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l14 sig_type=std_logic lab=vss}
T {120 x 4/0.15 fingers, 46 uA each for 5.5 mA and about 75 mS} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -300 0 0 {name=Cout1 model=cap_mim_m3_1 W=23.3 L=23.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -330 0 0 {name=l15 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 500 -270 0 0 {name=l16 sig_type=std_logic lab=rf_out}
T {1.10 pF, series arm of the output L match with L2} 480 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -100 0 0 {name=Cbyp1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -130 0 0 {name=l17 sig_type=std_logic lab=vb_cas2}
C {lab_pin.sym} 500 -70 0 0 {name=l18 sig_type=std_logic lab=vss}
T {2.53 pF in all, RF ground at the cascode gate} 480 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -100 0 0 {name=Cbyp2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l19 sig_type=std_logic lab=vb_cas2}
C {lab_pin.sym} 600 -70 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -300 0 0 {name=Rload1 W=5.73 L=3.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -330 0 0 {name=l21 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 900 -270 0 0 {name=l22 sig_type=std_logic lab=load}
C {lab_pin.sym} 880 -300 0 0 {name=l23 sig_type=std_logic lab=vss}
T {2 in parallel, about 140 ohm, sets the drain resistance for gain and swing} 880 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -300 0 0 {name=Rload2 W=5.73 L=3.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -330 0 0 {name=l24 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 1000 -270 0 0 {name=l25 sig_type=std_logic lab=load}
C {lab_pin.sym} 980 -300 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -100 0 0 {name=Cload1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -130 0 0 {name=l27 sig_type=std_logic lab=load}
C {lab_pin.sym} 900 -70 0 0 {name=l28 sig_type=std_logic lab=vss}
T {5.5 pF, keeps DC out of the drain load} 880 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -100 0 0 {name=Cload2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 0 {name=l29 sig_type=std_logic lab=load}
C {lab_pin.sym} 1000 -70 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -100 0 0 {name=Cload3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -130 0 0 {name=l31 sig_type=std_logic lab=load}
C {lab_pin.sym} 1100 -70 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 100 0 0 {name=Rg W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 70 0 0 {name=l33 sig_type=std_logic lab=vb_cs2}
C {lab_pin.sym} 500 130 0 0 {name=l34 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 480 100 0 0 {name=l35 sig_type=std_logic lab=vss}
T {about 1 kohm, 12x the 85 ohm RF impedance at gate2, 5 ns with Ccc} 480 20 0 0 0.2 0.2 {}
