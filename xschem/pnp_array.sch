v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {3 x 3 pnp_05v5 units of 0.68 um, centre unit on e1 and the eight around it on e8, collector on the substrate} -40 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=Q1
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=e8}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=c}
C {sky130_fd_pr/pnp_05v5.sym} 160 0 0 0 {name=Q2
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l4 sig_type=std_logic lab=e8}
C {devices/lab_pin.sym} 140 0 0 0 {name=l5 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 180 30 0 1 {name=l6 sig_type=std_logic lab=c}
C {sky130_fd_pr/pnp_05v5.sym} 320 0 0 0 {name=Q3
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l7 sig_type=std_logic lab=e8}
C {devices/lab_pin.sym} 300 0 0 0 {name=l8 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 340 30 0 1 {name=l9 sig_type=std_logic lab=c}
C {sky130_fd_pr/pnp_05v5.sym} 480 0 0 0 {name=Q4
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l10 sig_type=std_logic lab=e8}
C {devices/lab_pin.sym} 460 0 0 0 {name=l11 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 500 30 0 1 {name=l12 sig_type=std_logic lab=c}
C {sky130_fd_pr/pnp_05v5.sym} 640 0 0 0 {name=Q5
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l13 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 660 30 0 1 {name=l15 sig_type=std_logic lab=c}
C {sky130_fd_pr/pnp_05v5.sym} 800 0 0 0 {name=Q6
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l16 sig_type=std_logic lab=e8}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 820 30 0 1 {name=l18 sig_type=std_logic lab=c}
C {sky130_fd_pr/pnp_05v5.sym} 960 0 0 0 {name=Q7
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l19 sig_type=std_logic lab=e8}
C {devices/lab_pin.sym} 940 0 0 0 {name=l20 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 980 30 0 1 {name=l21 sig_type=std_logic lab=c}
C {sky130_fd_pr/pnp_05v5.sym} 1120 0 0 0 {name=Q8
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=l22 sig_type=std_logic lab=e8}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l23 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1140 30 0 1 {name=l24 sig_type=std_logic lab=c}
C {sky130_fd_pr/pnp_05v5.sym} 1280 0 0 0 {name=Q9
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l25 sig_type=std_logic lab=e8}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l26 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l27 sig_type=std_logic lab=c}
C {devices/iopin.sym} -200 -80 0 1 {name=p1 lab=e1}
C {devices/iopin.sym} -200 -40 0 1 {name=p2 lab=e8}
C {devices/iopin.sym} -200 0 0 1 {name=p3 lab=b}
C {devices/iopin.sym} -200 40 0 1 {name=p4 lab=c}
