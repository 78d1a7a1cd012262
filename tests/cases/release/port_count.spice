* A detector that connects three nets to a four-port cell
.subckt inverter in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends inverter
.subckt detector vdd valid vss
x1 vdd valid vss inverter
.ends detector
