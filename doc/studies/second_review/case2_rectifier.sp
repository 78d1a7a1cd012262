Rectifier input without a DC return
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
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

* One source drives all four variants
vsrc src 0 sin(0 0.35 900meg)

* Variant a, source straight into rf
xra src out_a rectifier

* Variant b, series capacitor only
cseries_b src rf_b 10p
xrb rf_b out_b rectifier

* Variant c, series capacitor and a native diode from ground
cseries_c src rf_c 10p
xclamp 0 rf_c diode
xrc rf_c out_c rectifier

* Variant d, series capacitor and 100 kOhm to ground
cseries_d src rf_d 10p
rreturn rf_d 0 100k
xrd rf_d out_d rectifier

.control
set num_threads=1
save v(src) v(xra.n1) v(out_a)
save v(rf_b) v(xrb.n1) v(out_b)
save v(rf_c) v(xrc.n1) v(out_c)
save v(rf_d) v(xrd.n1) v(out_d)
tran 100p 8u 0 100p

* Settling of the output and of the input level
meas tran vout_a_6u avg v(out_a) from=5.888889u to=6u
meas tran vout_a_7u avg v(out_a) from=6.888889u to=7u
meas tran vout_a_8u avg v(out_a) from=7.888889u to=8u
meas tran vout_b_6u avg v(out_b) from=5.888889u to=6u
meas tran vout_b_7u avg v(out_b) from=6.888889u to=7u
meas tran vout_b_8u avg v(out_b) from=7.888889u to=8u
meas tran vout_c_6u avg v(out_c) from=5.888889u to=6u
meas tran vout_c_7u avg v(out_c) from=6.888889u to=7u
meas tran vout_c_8u avg v(out_c) from=7.888889u to=8u
meas tran vout_d_6u avg v(out_d) from=5.888889u to=6u
meas tran vout_d_7u avg v(out_d) from=6.888889u to=7u
meas tran vout_d_8u avg v(out_d) from=7.888889u to=8u
meas tran vrf_b_6u avg v(rf_b) from=5.888889u to=6u
meas tran vrf_b_7u avg v(rf_b) from=6.888889u to=7u
meas tran vrf_b_8u avg v(rf_b) from=7.888889u to=8u

* Averages over the last 100 carrier cycles
meas tran vout_a avg v(out_a) from=7.888889u to=8u
meas tran vout_b avg v(out_b) from=7.888889u to=8u
meas tran vout_c avg v(out_c) from=7.888889u to=8u
meas tran vout_d avg v(out_d) from=7.888889u to=8u
meas tran vrf_a avg v(src) from=7.888889u to=8u
meas tran vrf_b avg v(rf_b) from=7.888889u to=8u
meas tran vrf_c avg v(rf_c) from=7.888889u to=8u
meas tran vrf_d avg v(rf_d) from=7.888889u to=8u
meas tran vn1_a avg v(xra.n1) from=7.888889u to=8u
meas tran vn1_b avg v(xrb.n1) from=7.888889u to=8u
meas tran vn1_c avg v(xrc.n1) from=7.888889u to=8u
meas tran vn1_d avg v(xrd.n1) from=7.888889u to=8u

* Lowest input swing and the output lost without a DC return
meas tran vrf_b_min min v(rf_b) from=7.888889u to=8u
let loss_b = vout_a - vout_b
let loss_d = vout_a - vout_d
print loss_b loss_d
.endc
.end
