Rectifier and detector on one rail from a cold start
* system.py writes case.spice (amplitude, carrier, core load, analysis and windows) for each run.

.include header.spice
.include rectifier.spice
.include detector.spice
.include case.spice
.option method=gear klu

vsource rf 0 sin(0 {amp} {freq})
xrectifier rf out 0 rectifier
vdetector out vdd 0
xdetector vdd valid 0 detector

* Core load, on while valid stands above half the rail
bcore out 0 i = v(out) / {rcore} * 0.5 * (1 + tanh((v(valid) - 0.5 * v(out)) / 0.005))

* Wake flag for the probes, ignored below half a volt of rail
bawake awake 0 v = v(out) > 0.5 ? v(valid) - 0.5 * v(out) : -1

.save v(out) v(valid) v(awake) i(vdetector)

.control
set num_threads=1
set filetype=ascii
if $&probe > 0
  stop when v(awake) > 0
end
run
if $&probe = 0
  meas tran rail_end avg v(out) from=$&window_start to=$&finish
  meas tran rail_before avg v(out) from=$&before_start to=$&before_end
  meas tran detector_current avg i(vdetector) from=$&window_start to=$&finish
  meas tran valid_end avg v(valid) from=$&window_start to=$&finish
end
rusage totaltime

* Put a run on a coarse grid, and write a probe as it stands, because it may have stopped early
if $&probe = 0
  linearize v(out) v(valid)
end
write result.raw v(out) v(valid)
.endc
.end
