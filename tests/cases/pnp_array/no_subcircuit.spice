* A netlist of some other cell
.subckt other a b
r1 a b 1k
.ends
