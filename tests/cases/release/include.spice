* A netlist that includes another file, which the reader does not follow
.include other.spice
.subckt detector vdd valid vss
X0 valid vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends detector
