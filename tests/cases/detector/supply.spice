.subckt detector vdd valid vss
xr1 p vdd t vss poly_string
xm1 valid g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 vdd=1
xm2 valid g vss vss sky130_fd_pr__nfet_05v0_nvt W=1 L=4
.ends
