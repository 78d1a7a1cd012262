v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {native diode inside a p-tap guard ring} -100 -120 0 0 0.3 0.3 {}
N 0 -80 0 -40 {lab=a}
N 0 40 0 80 {lab=k}
N -80 0 -40 0 {lab=vss}
C {native_diode.sym} 0 0 0 0 {name=x1}
C {devices/iopin.sym} 0 -80 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 0 80 0 0 {name=p2 lab=k}
C {devices/iopin.sym} -80 0 0 1 {name=p3 lab=vss}
