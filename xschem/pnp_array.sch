v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {3 x 3 pnp_05v5 units of 0.68 um, centre unit on e1 and the eight around it on e8, collector on the substrate} -200 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=Q1
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=e8}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=c}
C {sky130_fd_pr/pnp_05v5.sym} 200 0 0 0 {name=Q2
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l4 sig_type=std_logic lab=e8}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 220 30 0 1 {name=l6 sig_type=std_logic lab=c}
C {sky130_fd_pr/pnp_05v5.sym} 400 0 0 0 {name=Q3
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l7 sig_type=std_logic lab=e8}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 420 30 0 1 {name=l9 sig_type=std_logic lab=c}
C {sky130_fd_pr/pnp_05v5.sym} 0 -200 0 0 {name=Q4
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l10 sig_type=std_logic lab=e8}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l11 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l12 sig_type=std_logic lab=c}
C {sky130_fd_pr/pnp_05v5.sym} 200 -200 0 0 {name=Q5
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l13 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l14 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l15 sig_type=std_logic lab=c}
C {sky130_fd_pr/pnp_05v5.sym} 400 -200 0 0 {name=Q6
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l16 sig_type=std_logic lab=e8}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l17 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l18 sig_type=std_logic lab=c}
C {sky130_fd_pr/pnp_05v5.sym} 0 -400 0 0 {name=Q7
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l19 sig_type=std_logic lab=e8}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l20 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l21 sig_type=std_logic lab=c}
C {sky130_fd_pr/pnp_05v5.sym} 200 -400 0 0 {name=Q8
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l22 sig_type=std_logic lab=e8}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l23 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l24 sig_type=std_logic lab=c}
C {sky130_fd_pr/pnp_05v5.sym} 400 -400 0 0 {name=Q9
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l25 sig_type=std_logic lab=e8}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l26 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l27 sig_type=std_logic lab=c}
C {devices/iopin.sym} -200 -80 0 1 {name=p1 lab=e1}
C {devices/iopin.sym} -200 -40 0 1 {name=p2 lab=e8}
C {devices/iopin.sym} -200 0 0 1 {name=p3 lab=b}
C {devices/iopin.sym} -200 40 0 1 {name=p4 lab=c}
