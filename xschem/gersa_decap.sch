v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vdd_lna}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=vdd_drv}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=in_match}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=gate1}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=drain1}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=gate2}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=vss}
T {Coupling capacitors} -100 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=Cin1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l9 sig_type=std_logic lab=in_match}
C {lab_pin.sym} 0 -270 0 0 {name=l10 sig_type=std_logic lab=gate1}
T {Cin, 2 x 1.00 pF, input DC block} -20 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -300 0 0 {name=Cin2 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -330 0 0 {name=l11 sig_type=std_logic lab=in_match}
C {lab_pin.sym} 100 -270 0 0 {name=l12 sig_type=std_logic lab=gate1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=Ccc1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l13 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 0 -70 0 0 {name=l14 sig_type=std_logic lab=gate2}
T {Ccc, 4 x 1.00 pF, interstage coupling} -20 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -100 0 0 {name=Ccc2 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -130 0 0 {name=l15 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 100 -70 0 0 {name=l16 sig_type=std_logic lab=gate2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=Ccc3 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 0 {name=l17 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 200 -70 0 0 {name=l18 sig_type=std_logic lab=gate2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=Ccc4 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l19 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 300 -70 0 0 {name=l20 sig_type=std_logic lab=gate2}
T {Supply branches} -100 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=Rdrv1 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 230 0 0 {name=l22 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} -20 200 0 0 {name=l23 sig_type=std_logic lab=vss}
T {28 in parallel, 3.6 ohm, 20 mV at 5.5 mA, damps the supply lead} -20 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 200 0 0 {name=Rdrv2 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 170 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 230 0 0 {name=l25 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 80 200 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=Rdrv3 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 170 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 230 0 0 {name=l28 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 180 200 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 200 0 0 {name=Rdrv4 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 170 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 230 0 0 {name=l31 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 280 200 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=Rdrv5 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 230 0 0 {name=l34 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 380 200 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 200 0 0 {name=Rdrv6 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 170 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 230 0 0 {name=l37 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 480 200 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=Rdrv7 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 230 0 0 {name=l40 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 580 200 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 200 0 0 {name=Rdrv8 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 170 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 230 0 0 {name=l43 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 680 200 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=Rdrv9 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 230 0 0 {name=l46 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 780 200 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 200 0 0 {name=Rdrv10 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 170 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 230 0 0 {name=l49 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 880 200 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=Rdrv11 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 170 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 230 0 0 {name=l52 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 980 200 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 200 0 0 {name=Rdrv12 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 170 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 230 0 0 {name=l55 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 1080 200 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=Rdrv13 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 230 0 0 {name=l58 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 1180 200 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 200 0 0 {name=Rdrv14 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 170 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 230 0 0 {name=l61 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 1280 200 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 200 0 0 {name=Rdrv15 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 170 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 230 0 0 {name=l64 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 1380 200 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 200 0 0 {name=Rdrv16 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 170 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 230 0 0 {name=l67 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 1480 200 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=Rdrv17 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 170 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 230 0 0 {name=l70 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 1580 200 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 200 0 0 {name=Rdrv18 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 170 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 230 0 0 {name=l73 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 1680 200 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 200 0 0 {name=Rdrv19 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 170 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 230 0 0 {name=l76 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 1780 200 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 200 0 0 {name=Rdrv20 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 170 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 230 0 0 {name=l79 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 1880 200 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 200 0 0 {name=Rdrv21 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 170 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 230 0 0 {name=l82 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 1980 200 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 200 0 0 {name=Rdrv22 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 170 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 230 0 0 {name=l85 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 2080 200 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 200 0 0 {name=Rdrv23 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 170 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 230 0 0 {name=l88 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 2180 200 0 0 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 200 0 0 {name=Rdrv24 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 170 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 230 0 0 {name=l91 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 2280 200 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 200 0 0 {name=Rdrv25 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 170 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 230 0 0 {name=l94 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 2380 200 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 200 0 0 {name=Rdrv26 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 170 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 230 0 0 {name=l97 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 2480 200 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 200 0 0 {name=Rdrv27 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 170 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2600 230 0 0 {name=l100 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 2580 200 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 200 0 0 {name=Rdrv28 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 170 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2700 230 0 0 {name=l103 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 2680 200 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=Rlna1 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 430 0 0 {name=l106 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} -20 400 0 0 {name=l107 sig_type=std_logic lab=vss}
T {10 in parallel, 10.1 ohm, 20 mV at 2.0 mA} -20 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 400 0 0 {name=Rlna2 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 370 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 430 0 0 {name=l109 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 80 400 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=Rlna3 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 370 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 430 0 0 {name=l112 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 180 400 0 0 {name=l113 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 400 0 0 {name=Rlna4 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 370 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 430 0 0 {name=l115 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 280 400 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=Rlna5 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 370 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 430 0 0 {name=l118 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 380 400 0 0 {name=l119 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 400 0 0 {name=Rlna6 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 370 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 430 0 0 {name=l121 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 480 400 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 400 0 0 {name=Rlna7 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 370 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 430 0 0 {name=l124 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 580 400 0 0 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 400 0 0 {name=Rlna8 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 370 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 430 0 0 {name=l127 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 680 400 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=Rlna9 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 370 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 430 0 0 {name=l130 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 780 400 0 0 {name=l131 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 400 0 0 {name=Rlna10 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 370 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 430 0 0 {name=l133 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 880 400 0 0 {name=l134 sig_type=std_logic lab=vss}
T {Decoupling} -100 600 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=Cdrv1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l135 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 0 730 0 0 {name=l136 sig_type=std_logic lab=vss}
T {30 x 1.82 pF = 54.5 pF, driver return path, 1.2 ohm at 2.44 GHz} -20 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 700 0 0 {name=Cdrv2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 670 0 0 {name=l137 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 100 730 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 700 0 0 {name=Cdrv3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 670 0 0 {name=l139 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 200 730 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 700 0 0 {name=Cdrv4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 670 0 0 {name=l141 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 300 730 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 700 0 0 {name=Cdrv5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 670 0 0 {name=l143 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 400 730 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 700 0 0 {name=Cdrv6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 670 0 0 {name=l145 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 500 730 0 0 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 700 0 0 {name=Cdrv7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 670 0 0 {name=l147 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 600 730 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 700 0 0 {name=Cdrv8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 670 0 0 {name=l149 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 700 730 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 700 0 0 {name=Cdrv9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 670 0 0 {name=l151 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 800 730 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 700 0 0 {name=Cdrv10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 670 0 0 {name=l153 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 900 730 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 700 0 0 {name=Cdrv11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=l155 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 1000 730 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 700 0 0 {name=Cdrv12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 670 0 0 {name=l157 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 1100 730 0 0 {name=l158 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 700 0 0 {name=Cdrv13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 670 0 0 {name=l159 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 1200 730 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 700 0 0 {name=Cdrv14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 670 0 0 {name=l161 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 1300 730 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 700 0 0 {name=Cdrv15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 670 0 0 {name=l163 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 1400 730 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 700 0 0 {name=Cdrv16 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 670 0 0 {name=l165 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 1500 730 0 0 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 700 0 0 {name=Cdrv17 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 670 0 0 {name=l167 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 1600 730 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 700 0 0 {name=Cdrv18 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 670 0 0 {name=l169 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 1700 730 0 0 {name=l170 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 700 0 0 {name=Cdrv19 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 670 0 0 {name=l171 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 1800 730 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 700 0 0 {name=Cdrv20 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 670 0 0 {name=l173 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 1900 730 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 700 0 0 {name=Cdrv21 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 670 0 0 {name=l175 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 2000 730 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 700 0 0 {name=Cdrv22 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 670 0 0 {name=l177 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 2100 730 0 0 {name=l178 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 700 0 0 {name=Cdrv23 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 670 0 0 {name=l179 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 2200 730 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 700 0 0 {name=Cdrv24 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 670 0 0 {name=l181 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 2300 730 0 0 {name=l182 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 700 0 0 {name=Cdrv25 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 670 0 0 {name=l183 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 2400 730 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 700 0 0 {name=Cdrv26 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 670 0 0 {name=l185 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 2500 730 0 0 {name=l186 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 700 0 0 {name=Cdrv27 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 670 0 0 {name=l187 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 2600 730 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 700 0 0 {name=Cdrv28 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 670 0 0 {name=l189 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 2700 730 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 700 0 0 {name=Cdrv29 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 670 0 0 {name=l191 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 2800 730 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 700 0 0 {name=Cdrv30 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 670 0 0 {name=l193 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 2900 730 0 0 {name=l194 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=Clna1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l195 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 0 930 0 0 {name=l196 sig_type=std_logic lab=vss}
T {10 x 1.82 pF = 18.2 pF, input stage return path} -20 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 900 0 0 {name=Clna2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 870 0 0 {name=l197 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 100 930 0 0 {name=l198 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 900 0 0 {name=Clna3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=l199 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 200 930 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 900 0 0 {name=Clna4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l201 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 300 930 0 0 {name=l202 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=Clna5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l203 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 400 930 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 900 0 0 {name=Clna6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 870 0 0 {name=l205 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 500 930 0 0 {name=l206 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 900 0 0 {name=Clna7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l207 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 600 930 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 900 0 0 {name=Clna8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 870 0 0 {name=l209 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 700 930 0 0 {name=l210 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=Clna9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l211 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 800 930 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 900 0 0 {name=Clna10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l213 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 900 930 0 0 {name=l214 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1100 0 0 {name=Cvdd1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1130 0 0 {name=l216 sig_type=std_logic lab=vss}
T {6 x 1.82 pF = 10.9 pF, bias supply} -20 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1100 0 0 {name=Cvdd2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 1070 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1130 0 0 {name=l218 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1100 0 0 {name=Cvdd3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1070 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 1130 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1100 0 0 {name=Cvdd4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1070 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 1130 0 0 {name=l222 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1100 0 0 {name=Cvdd5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1070 0 0 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1130 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1100 0 0 {name=Cvdd6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 1070 0 0 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1130 0 0 {name=l226 sig_type=std_logic lab=vss}
