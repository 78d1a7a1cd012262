* Stand-in detector: a divider with hysteresis drives a 5 V NMOS, whose drain feeds 15 inverters to valid
* Ideal resistors stand in for the kit's poly resistors, which only a test case may do.
.subckt inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xn out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
.ends inverter

.subckt chain in out vdd vss
x1 in n1 vdd vss inverter
x2 n1 n2 vdd vss inverter
x3 n2 n3 vdd vss inverter
x4 n3 n4 vdd vss inverter
x5 n4 out vdd vss inverter
.ends chain

* With valid low, r3 lies in parallel with r2; with valid high, in parallel with r1
.subckt detector vdd valid vss
r1 vdd tap 10meg
r2 tap vss 7.5meg
r3 valid tap 30meg
xsense first tap vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
rload vdd first 2meg
xc1 first a vdd vss chain
xc2 a b vdd vss chain
xc3 b valid vdd vss chain
.ends detector
