Detector release ramp with the run's resource usage
* The ramp and the analysis come from the release bench's own bench.spice for the same corner.

.include header.spice
.include cells.spice
.include bench.spice
.option method=gear
.csparam peak={t2} hold_end={t4} window=100u

vramp ramp 0 pwl(0 0 {t1} {v1} {t2} {v2} {t3} {v3} {t4} {v4} {t5} {v5})
vrail ramp vdd 0
xdut vdd valid 0 detector

.control
run
rusage all
let half = v(vdd) / 2
meas tran vrel find v(vdd) when v(valid)=half rise=1 from=0.5m
meas tran vfall find v(vdd) when v(valid)=half fall=1 from=$&peak
let hyst = 1e3 * (vrel - vfall)
let iq_start = hold_end - window
meas tran current avg i(vrail) from=$&iq_start to=$&hold_end
let iq = 1e9 * current
print hyst iq
.endc
.end
