Resistance of one poly segment
* One segment of the detector's strings with 50 mV across it: the kit's device, the linear stand-in,
* and the stand-in with the kit's temperature coefficients.

.include header.spice
.include poly_linear.spice

vkit kit 0 0.05
xkit kit 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=58.75
vlinear linear 0 0.05
xlinear linear 0 0 poly_linear l=58.75
vcoefficient coefficient 0 0.05
xcoefficient coefficient 0 0 poly_linear l=58.75 tc=1

.control
op
let r_kit = -0.05 / i(vkit)
let r_linear = -0.05 / i(vlinear)
let r_tc = -0.05 / i(vcoefficient)
print r_kit r_linear r_tc
.endc
.end
