* Linear stand-in for sky130_fd_pr__res_xhigh_po_0p35
* Keep the kit's head and body resistance and substrate capacitance, and drop the voltage coefficients,
* which make the kit's body a behavioural element. With tc=0 the body carries no temperature coefficient,
* as the kit's body has none in ngspice (skywater-pdk issue 169); tc=1 applies the kit's tc1 and tc2.

.subckt poly_linear r0 r1 sub mult=1 l=1 tc=0
.param w=0.35
+ leff = {l-0.0592}
+ weff = {w-0.056+2*sw_polycd}
+ rhead = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)*sw_poly_head_res}
+ rbody = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}
rend1 r0 t1 linhead r = {rhead}
rend2 t2 r1 linhead r = {rhead}
rbody t1 t2 linbody r = {rbody}
xc0 r0 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5
xc1 r1 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5
.model linbody r tc1 = {tc*(-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)} tc2 = {tc*2.7e-6} tnom = 25
.model linhead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends poly_linear
