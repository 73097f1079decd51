** Deliberately wrong gersa_bias netlist: a 1 um finger, a garbled name, missing fingers in every row
.subckt gersa_bias vdd vss power_down iref
XM1[0] n1 n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
XM2[3] d2 n1 nr vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
XM2[2] d2 n1 nr vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
XM2[1] d2 n1 nr vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XM2} d2 n1 nr vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
XMO[1] do n1 no vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
.ends
