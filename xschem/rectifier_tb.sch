v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rectifier testbench, 350 mV at 900 MHz through a 10 pF series capacitor} -40 -340 0 0 0.4 0.4 {}
T {The native diode xreturn is the DC return from vss to rf that a series-fed rectifier needs.
vsrc, cseries and rload are ideal test equipment.
The chain starts from benches/steady_start.csv, row tt, 9e+08, 1e-11 (the extracted layout's settled state),
so that 30 us (27,000 cycles) settle the schematic.
A 25 ps step limit reads the same mean output as 10 ps within 0.01 mV.
Set ngbehavior=hsa, as the kit's spinit does, and num_threads=1 in the .spiceinit of the run folder.
The deck prints vout, the mean output over the last 450 cycles, and its drift against the 450 cycles before.} -40 -290 0 0 0.25 0.25 {}
N 0 -60 0 -30 {lab=src}
N 0 -60 50 -60 {lab=src}
N 110 -60 160 -60 {lab=rf}
N 160 -60 220 -60 {lab=rf}
N 160 -60 160 -40 {lab=rf}
N 380 -60 440 -60 {lab=out}
N 440 -60 440 -10 {lab=out}
N 0 30 0 100 {lab=GND}
N 160 40 160 100 {lab=GND}
N 200 0 200 100 {lab=GND}
N 300 0 300 100 {lab=GND}
N 440 50 440 100 {lab=GND}
N 0 100 160 100 {lab=GND}
N 160 100 200 100 {lab=GND}
N 200 100 300 100 {lab=GND}
N 300 100 440 100 {lab=GND}
C {devices/vsource.sym} 0 0 0 0 {name=vsrc value="SIN(0 0.35 900e6)"}
C {devices/capa.sym} 80 -60 3 0 {name=cseries value=10p}
C {native_diode.sym} 160 0 2 0 {name=xreturn W=6 L=0.9 nf=2}
C {rectifier.sym} 300 -60 0 0 {name=xdut}
C {devices/res.sym} 440 20 0 0 {name=rload value=1e6}
C {devices/gnd.sym} 300 100 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l2 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 160 -60 0 0 {name=l3 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 440 -60 0 1 {name=l4 sig_type=std_logic lab=out}
C {devices/code_shown.sym} -40 200 0 0 {name=models only_toplevel=true
value=".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27"}
C {devices/code_shown.sym} 400 200 0 0 {name=commands only_toplevel=true
value=".option method=gear
.ic v(xdut.n1)=0.343690 v(xdut.n2)=0.523300 v(xdut.n3)=0.635770 v(xdut.n4)=0.784440
.ic v(xdut.n5)=0.873730 v(xdut.n6)=0.995230 v(xdut.n7)=1.063400 v(xdut.n8)=1.163500
.ic v(xdut.n9)=1.214500 v(xdut.n10)=1.297800 v(xdut.n11)=1.335300 v(xdut.n12)=1.405600
.ic v(xdut.n13)=1.432300 v(xdut.n14)=1.492100 v(out)=1.512900 v(rf)=0.207610
.control
set num_threads=1
set rndseed=1
save v(out)
tran 25p 30u 0 25p uic
meas tran vout avg v(out) from=29.5u to=30u
meas tran vout_before avg v(out) from=29u to=29.5u
let drift_pct = 100 * (vout - vout_before) / vout
print drift_pct
.endc"}
