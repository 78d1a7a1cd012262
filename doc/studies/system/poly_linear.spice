* Linear stand-in for sky130_fd_pr__res_xhigh_po_0p35
* Keep the kit's head and body resistance at zero bias in one resistor and the kit's substrate capacitance
* at each end. The kit's body takes its value from its own terminal voltages, which makes every segment a
* behavioural element and sets the detector's run time.

.subckt poly_linear r0 r1 sub mult=1 l=1
.param w=0.35
+ leff = {l-0.0592}
+ weff = {w-0.056+2*sw_polycd}
+ rhead = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)*sw_poly_head_res}
+ rbody = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}
rsegment r0 r1 {2*rhead+rbody}
xc0 r0 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5
xc1 r1 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5
.ends poly_linear
