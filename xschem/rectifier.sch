v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {odd-stage zero-threshold multiplier, 15 native diodes} 0 -320 0 0 0.4 0.4 {}
T {coupling capacitors, top plate on rf} 300 -280 0 0 0.3 0.3 {}
T {pump capacitors} 300 240 0 0 0.3 0.3 {}
T {storage, about 20 pF} 3140 240 0 0 0.3 0.3 {}
N 0 0 80 0 {lab=rf}
N 80 0 160 0 {lab=rf}
N 80 0 80 -200 {lab=rf}
N 200 40 200 200 {lab=vss}
N 240 0 300 0 {lab=n1}
N 300 0 360 0 {lab=n1}
N 300 0 300 60 {lab=n1}
N 300 140 300 200 {lab=vss}
N 400 40 400 200 {lab=vss}
N 440 0 500 0 {lab=n2}
N 500 0 560 0 {lab=n2}
N 500 -60 500 0 {lab=n2}
N 500 -140 500 -200 {lab=rf}
N 600 40 600 200 {lab=vss}
N 640 0 700 0 {lab=n3}
N 700 0 760 0 {lab=n3}
N 700 0 700 60 {lab=n3}
N 700 140 700 200 {lab=vss}
N 800 40 800 200 {lab=vss}
N 840 0 900 0 {lab=n4}
N 900 0 960 0 {lab=n4}
N 900 -60 900 0 {lab=n4}
N 900 -140 900 -200 {lab=rf}
N 1000 40 1000 200 {lab=vss}
N 1040 0 1100 0 {lab=n5}
N 1100 0 1160 0 {lab=n5}
N 1100 0 1100 60 {lab=n5}
N 1100 140 1100 200 {lab=vss}
N 1200 40 1200 200 {lab=vss}
N 1240 0 1300 0 {lab=n6}
N 1300 0 1360 0 {lab=n6}
N 1300 -60 1300 0 {lab=n6}
N 1300 -140 1300 -200 {lab=rf}
N 1400 40 1400 200 {lab=vss}
N 1440 0 1500 0 {lab=n7}
N 1500 0 1560 0 {lab=n7}
N 1500 0 1500 60 {lab=n7}
N 1500 140 1500 200 {lab=vss}
N 1600 40 1600 200 {lab=vss}
N 1640 0 1700 0 {lab=n8}
N 1700 0 1760 0 {lab=n8}
N 1700 -60 1700 0 {lab=n8}
N 1700 -140 1700 -200 {lab=rf}
N 1800 40 1800 200 {lab=vss}
N 1840 0 1900 0 {lab=n9}
N 1900 0 1960 0 {lab=n9}
N 1900 0 1900 60 {lab=n9}
N 1900 140 1900 200 {lab=vss}
N 2000 40 2000 200 {lab=vss}
N 2040 0 2100 0 {lab=n10}
N 2100 0 2160 0 {lab=n10}
N 2100 -60 2100 0 {lab=n10}
N 2100 -140 2100 -200 {lab=rf}
N 2200 40 2200 200 {lab=vss}
N 2240 0 2300 0 {lab=n11}
N 2300 0 2360 0 {lab=n11}
N 2300 0 2300 60 {lab=n11}
N 2300 140 2300 200 {lab=vss}
N 2400 40 2400 200 {lab=vss}
N 2440 0 2500 0 {lab=n12}
N 2500 0 2560 0 {lab=n12}
N 2500 -60 2500 0 {lab=n12}
N 2500 -140 2500 -200 {lab=rf}
N 2600 40 2600 200 {lab=vss}
N 2640 0 2700 0 {lab=n13}
N 2700 0 2760 0 {lab=n13}
N 2700 0 2700 60 {lab=n13}
N 2700 140 2700 200 {lab=vss}
N 2800 40 2800 200 {lab=vss}
N 2840 0 2900 0 {lab=n14}
N 2900 0 2960 0 {lab=n14}
N 2900 -60 2900 0 {lab=n14}
N 2900 -140 2900 -200 {lab=rf}
N 3000 40 3000 200 {lab=vss}
N 3040 0 3100 0 {lab=out}
N 3100 0 3200 0 {lab=out}
N 3100 0 3100 70 {lab=out}
N 3100 130 3100 200 {lab=vss}
N 80 -200 500 -200 {lab=rf}
N 500 -200 900 -200 {lab=rf}
N 900 -200 1300 -200 {lab=rf}
N 1300 -200 1700 -200 {lab=rf}
N 1700 -200 2100 -200 {lab=rf}
N 2100 -200 2500 -200 {lab=rf}
N 2500 -200 2900 -200 {lab=rf}
N 0 200 200 200 {lab=vss}
N 200 200 300 200 {lab=vss}
N 300 200 400 200 {lab=vss}
N 400 200 600 200 {lab=vss}
N 600 200 700 200 {lab=vss}
N 700 200 800 200 {lab=vss}
N 800 200 1000 200 {lab=vss}
N 1000 200 1100 200 {lab=vss}
N 1100 200 1200 200 {lab=vss}
N 1200 200 1400 200 {lab=vss}
N 1400 200 1500 200 {lab=vss}
N 1500 200 1600 200 {lab=vss}
N 1600 200 1800 200 {lab=vss}
N 1800 200 1900 200 {lab=vss}
N 1900 200 2000 200 {lab=vss}
N 2000 200 2200 200 {lab=vss}
N 2200 200 2300 200 {lab=vss}
N 2300 200 2400 200 {lab=vss}
N 2400 200 2600 200 {lab=vss}
N 2600 200 2700 200 {lab=vss}
N 2700 200 2800 200 {lab=vss}
N 2800 200 3000 200 {lab=vss}
N 3000 200 3100 200 {lab=vss}
C {native_diode.sym} 200 0 3 0 {name=xd1}
C {devices/lab_wire.sym} 300 0 0 0 {name=l1 sig_type=std_logic lab=n1}
C {mim_array.sym} 300 100 0 0 {name=xp1}
C {native_diode.sym} 400 0 3 0 {name=xd2}
C {devices/lab_wire.sym} 500 0 0 0 {name=l2 sig_type=std_logic lab=n2}
C {mim_array.sym} 500 -100 0 0 {name=xc2}
C {native_diode.sym} 600 0 3 0 {name=xd3}
C {devices/lab_wire.sym} 700 0 0 0 {name=l3 sig_type=std_logic lab=n3}
C {mim_array.sym} 700 100 0 0 {name=xp3}
C {native_diode.sym} 800 0 3 0 {name=xd4}
C {devices/lab_wire.sym} 900 0 0 0 {name=l4 sig_type=std_logic lab=n4}
C {mim_array.sym} 900 -100 0 0 {name=xc4}
C {native_diode.sym} 1000 0 3 0 {name=xd5}
C {devices/lab_wire.sym} 1100 0 0 0 {name=l5 sig_type=std_logic lab=n5}
C {mim_array.sym} 1100 100 0 0 {name=xp5}
C {native_diode.sym} 1200 0 3 0 {name=xd6}
C {devices/lab_wire.sym} 1300 0 0 0 {name=l6 sig_type=std_logic lab=n6}
C {mim_array.sym} 1300 -100 0 0 {name=xc6}
C {native_diode.sym} 1400 0 3 0 {name=xd7}
C {devices/lab_wire.sym} 1500 0 0 0 {name=l7 sig_type=std_logic lab=n7}
C {mim_array.sym} 1500 100 0 0 {name=xp7}
C {native_diode.sym} 1600 0 3 0 {name=xd8}
C {devices/lab_wire.sym} 1700 0 0 0 {name=l8 sig_type=std_logic lab=n8}
C {mim_array.sym} 1700 -100 0 0 {name=xc8}
C {native_diode.sym} 1800 0 3 0 {name=xd9}
C {devices/lab_wire.sym} 1900 0 0 0 {name=l9 sig_type=std_logic lab=n9}
C {mim_array.sym} 1900 100 0 0 {name=xp9}
C {native_diode.sym} 2000 0 3 0 {name=xd10}
C {devices/lab_wire.sym} 2100 0 0 0 {name=l10 sig_type=std_logic lab=n10}
C {mim_array.sym} 2100 -100 0 0 {name=xc10}
C {native_diode.sym} 2200 0 3 0 {name=xd11}
C {devices/lab_wire.sym} 2300 0 0 0 {name=l11 sig_type=std_logic lab=n11}
C {mim_array.sym} 2300 100 0 0 {name=xp11}
C {native_diode.sym} 2400 0 3 0 {name=xd12}
C {devices/lab_wire.sym} 2500 0 0 0 {name=l12 sig_type=std_logic lab=n12}
C {mim_array.sym} 2500 -100 0 0 {name=xc12}
C {native_diode.sym} 2600 0 3 0 {name=xd13}
C {devices/lab_wire.sym} 2700 0 0 0 {name=l13 sig_type=std_logic lab=n13}
C {mim_array.sym} 2700 100 0 0 {name=xp13}
C {native_diode.sym} 2800 0 3 0 {name=xd14}
C {devices/lab_wire.sym} 2900 0 0 0 {name=l14 sig_type=std_logic lab=n14}
C {mim_array.sym} 2900 -100 0 0 {name=xc14}
C {native_diode.sym} 3000 0 3 0 {name=xd15}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 100 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=25 spiceprefix=X}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=rf}
C {devices/opin.sym} 3200 0 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 0 200 0 1 {name=p3 lab=vss}
