.subckt detector vdd valid vss
xm2 valid g vss vss sky130_fd_pr__nfet_05v0_nvt W=1 L=4
.ends
