Rectifier cold start
* rickl.benches.startup writes bench.spice (parameters, .ic, .save and .tran) for each run.

.include header.spice
.include cells.spice
.include bench.spice
.option method=gear

vsrc src 0 sin(0 {amp} {freq})
xdut rf out 0 rectifier

* Feed rf straight, or through a series capacitor with a native return from vss outside the cell
rfeed src rf {rfeed}
cfeed src rf {cfeed}
rreturn return rf {rreturn}
xreturn 0 0 return 0 sky130_fd_pr__nfet_03v3_nvt l=0.9 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
rload out 0 {rload}

.control
set num_threads=1
set filetype=ascii
run
write result.raw
.endc
.end
