Detector through a loss of the carrier and its return
* rickl.benches.power_cycle writes bench.spice (the rail's source, .save and .tran) for each run.

.include header.spice
.include cells.spice
.include bench.spice
.option method=gear

* Rail from its source through a 0 V source that carries the rail current
vrail ramp vdd 0
xdut vdd valid 0 detector

.control
set num_threads=1
set filetype=ascii
run
write result.raw
.endc
.end
