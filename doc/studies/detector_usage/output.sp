Output characteristic of valid
* point.spice sets top, the highest rail of the ramp, and rail, where the rail is held for the sweep.
* valid is held at 0 V by vout until the sweep, which does not disturb the detector, because valid drives
* no gate inside it. A positive i(vout) is current that the detector sources into valid.

.include header.spice
.include cells.spice
.include point.spice
.option method=gear

.param slope=1e3 settle=100u sweep=1m
.param tdown={top/slope} tsettle={tdown+(top-rail)/slope} tsweep={tsettle+settle} tend={tsweep+sweep}
.csparam tsweep={tsweep} low={0.1*rail} half={0.5*rail} high={0.9*rail}

vrail vdd 0 pwl(0 0 {tdown} {top} {tsettle} {rail})
vout valid 0 pwl(0 0 {tsweep} 0 {tend} {rail})
xdut vdd valid 0 detector

.tran 4u {tend} 0 4u

.control
run
meas tran i_low find i(vout) when v(valid)=$&low from=$&tsweep
meas tran i_half find i(vout) when v(valid)=$&half from=$&tsweep
meas tran i_high find i(vout) when v(valid)=$&high from=$&tsweep
meas tran o4 find v(xdut.o4) at=$&tsweep
.endc
.end
