* A detector whose .ends is missing
.subckt detector vdd valid vss
X0 valid vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
