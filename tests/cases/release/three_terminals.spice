* A detector whose transistor has three terminals
.subckt detector vdd valid vss
X0 valid vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends detector
