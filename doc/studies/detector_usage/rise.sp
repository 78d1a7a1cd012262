Rise of valid into a load capacitance on a slow ramp
* load.spice sets cload, the capacitor from valid to ground.

.include header.spice
.include cells.spice
.include load.spice
.option method=gear

vrail vdd 0 pwl(0 0 1.25m 1.25)
xdut vdd valid 0 detector
cload valid 0 {cload}

* Fractions of the rail for the measurements
bten ten 0 v=0.1*v(vdd)
bhalf half 0 v=0.5*v(vdd)
bninety ninety 0 v=0.9*v(vdd)

.tran 0.5u 1.25m 0 0.5u

.control
run
meas tran t10 when v(valid)=v(ten) rise=1 from=0.5m
meas tran t90 when v(valid)=v(ninety) rise=1 from=0.5m
meas tran vrel find v(vdd) when v(valid)=v(half) rise=1 from=0.5m
let rise = t90 - t10
print rise
.endc
.end
