* detector, extracted by Magic
.subckt detector vdd valid vss
X0 a_n7_n300# vdd vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
X1 valid a_n7_n300# vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 vss vss ref sky130_fd_pr__pnp_05v5_W0p68L0p68
X3 vdd ref vss sky130_fd_pr__res_xhigh_po_0p35 l=58.75
X4 valid a_n7_n300# vss vss sky130_fd_pr__nfet_05v0_nvt ad=0.6 pd=4.2 as=0.6 ps=4.2 w=2 l=0.9
Cw0 valid vss 1.2e-15
Cw1 a_n7_n300# vdd 3.4e-16
.ends detector
