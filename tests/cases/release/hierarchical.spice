* Made-up detector of two levels, in the style of an xschem netlist
.subckt pair in out vdd vss w=1
XM1 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=w nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM2 out in vss vss sky130_fd_pr__nfet_01v8 L = 0.5 W = {w} ; spaces around the equals signs
.ends pair

.subckt branch top bottom vss
xr1 top mid vss sky130_fd_pr__res_xhigh_po_0p35 l=58.75 $ poly resistor, not rated
XQ1 vss vss mid sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
xn mid mid bottom vss sky130_fd_pr__nfet_03v3_nvt l=0.9 w=3
.ends

.subckt detector vdd valid vss
*.ipin vdd
*.opin valid
xa vdd p vss branch
xb vdd n vss branch
x1 p stage vdd vss pair w=2
x2 stage valid vdd gnd pair
xbig valid vss
+ vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
cw1 p vss 1f
rw1 n p 1meg
.ends detector
.end
