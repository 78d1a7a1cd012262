Detector release on a rail ramp
* rickl.benches.release writes bench.spice (ramp corners, .save and .tran) for each run.

.include header.spice
.include cells.spice
.include bench.spice
.option method=gear

* Rail from the ramp through a 0 V source that carries the rail current
vramp ramp 0 pwl(0 0 {t1} {v1} {t2} {v2} {t3} {v3} {t4} {v4} {t5} {v5})
vrail ramp vdd 0
xdut vdd valid 0 detector

.control
set num_threads=1
set filetype=ascii
run
write result.raw
.endc
.end
