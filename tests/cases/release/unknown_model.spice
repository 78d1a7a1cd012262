* A detector with a high-threshold PMOS, a model that no rating class holds
.subckt detector vdd valid vss
X0 valid vss vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5
.ends detector
