* Two-stage chain for the energy check tests
.subckt diode a k b
XM1 a a k b sky130_fd_pr__nfet_03v3_nvt L=0.9 W=6 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
.ends

.subckt array top bot
XC1 top bot sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=4 m=4
.ends

.subckt rectifier rf out vss
xd1 rf n1 vss diode
xp1 n1 vss array
xd2 n1 out vss diode
XC1 out vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=25 m=25
.ends
