Detector supply current against the rail
* Ramp the rail at 0.1 V/ms, a tenth of the release bench's slope, so that the charging current of the
* strings' substrate capacitance stays well below the detector's own.

.include header.spice
.include cells.spice
.option method=gear

vrail vdd 0 pwl(0 0 25m 2.5)
xdut vdd valid 0 detector

.control
tran 40u 25m 0 40u
let iq = -1e9 * i(vrail)
meas tran iq_0p5 find iq when v(vdd)=0.5
meas tran iq_0p8 find iq when v(vdd)=0.8
meas tran iq_1p2 find iq when v(vdd)=1.2
meas tran iq_1p5 find iq when v(vdd)=1.5
meas tran iq_2p0 find iq when v(vdd)=2.0
meas tran iq_2p5 find iq at=25m
.endc
.end
