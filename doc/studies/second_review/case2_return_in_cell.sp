Rectifier with a DC return inside the cell, direct and series-capacitor drive
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option method=gear

* Junction areas and perimeters follow the drawn 0.29 um contact strips, anode in the middle
.subckt diode a k
xm a a k 0 sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
.ends

.subckt rectifier rf out
xd1 rf n1 diode
xd2 n1 n2 diode
xd3 n2 n3 diode
xd4 n3 n4 diode
xd5 n4 n5 diode
xd6 n5 n6 diode
xd7 n6 n7 diode
xd8 n7 n8 diode
xd9 n8 n9 diode
xd10 n9 n10 diode
xd11 n10 n11 diode
xd12 n11 n12 diode
xd13 n12 n13 diode
xd14 n13 n14 diode
xd15 n14 out diode
cp1 n1 0 1p
cc2 n2 rf 1p
cp3 n3 0 1p
cc4 n4 rf 1p
cp5 n5 0 1p
cc6 n6 rf 1p
cp7 n7 0 1p
cc8 n8 rf 1p
cp9 n9 0 1p
cc10 n10 rf 1p
cp11 n11 0 1p
cc12 n12 rf 1p
cp13 n13 0 1p
cc14 n14 rf 1p
cstore out 0 2p
rload out 0 1meg
.ends


va sa 0 sin(0 0.35 900meg)
xra sa out_a rectifier
vc sc 0 sin(0 0.35 900meg)
cseries_c sc rf_c 10p
xclamp_c 0 rf_c diode
xrc rf_c out_c rectifier
ve se 0 sin(0 0.35 900meg)
xclamp_e 0 se diode
xre se out_e rectifier
.control
set num_threads=1
tran 100p 8u 0 100p
meas tran vout_a avg v(out_a) from=7.888889u to=8u
meas tran vout_c avg v(out_c) from=7.888889u to=8u
meas tran vout_e avg v(out_e) from=7.888889u to=8u
let pa = -v(sa)*i(va)
meas tran pin_a avg pa from=7.888889u to=8u
let pc = -v(sc)*i(vc)
meas tran pin_c avg pc from=7.888889u to=8u
let pe = -v(se)*i(ve)
meas tran pin_e avg pe from=7.888889u to=8u
let pce_a = 100*vout_a*vout_a/1e6/pin_a
let pce_c = 100*vout_c*vout_c/1e6/pin_c
let pce_e = 100*vout_e*vout_e/1e6/pin_e
print pce_a pce_c pce_e
.endc
.end
