* A detector whose comparator is not in the netlist
.subckt detector vdd valid vss
X0 vdd valid vss comparator
.ends detector
