Rectifier alone into the core load from a cold start
* system.py writes case.spice for each run; the core load is on from the start.

.include header.spice
.include rectifier.spice
.include case.spice
.option method=gear klu

vsource rf 0 sin(0 {amp} {freq})
xrectifier rf out 0 rectifier
rcore out 0 {rcore}

.save v(out)

.control
set num_threads=1
set filetype=ascii
run
meas tran rail_end avg v(out) from=$&window_start to=$&finish
meas tran rail_before avg v(out) from=$&before_start to=$&before_end
rusage totaltime
linearize v(out)
write result.raw v(out)
.endc
.end
