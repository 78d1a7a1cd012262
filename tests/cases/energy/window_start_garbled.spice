.param freq=900000000 amp=0.35 rload=1e+06 rfeed=0.001 cfeed=1e-18 rreturn=1e+12
.save v(src) v(return) i(vsrc) v(xdut.n1) v(out) v(rf) v(return)
.ic v(xdut.n1)=0.5x2
.ic v(out)=1.1
.ic v(rf)=0
.ic v(return)=0
.tran 2.5e-11 6.66666666667e-07 0 2.5e-11 uic
