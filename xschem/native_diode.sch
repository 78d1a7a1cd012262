v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {native NMOS, gate tied to drain; W is the total width of nf fingers} -80 -120 0 0 0.3 0.3 {}
N 20 -60 20 -30 {lab=a}
N -40 0 -20 0 {lab=a}
N -40 -60 -40 0 {lab=a}
N -40 -60 20 -60 {lab=a}
N -80 -60 -40 -60 {lab=a}
N 20 0 60 0 {lab=b}
N 20 30 20 80 {lab=k}
N 20 80 60 80 {lab=k}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=M1
L=L
W=W
nf=nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/iopin.sym} -80 -60 0 1 {name=p1 lab=a}
C {devices/iopin.sym} 60 80 0 0 {name=p2 lab=k}
C {devices/ipin.sym} 60 0 0 1 {name=p3 lab=b}
