* Ideal emitter diodes of the array, one for e1 and eight for e8
.subckt pnp_array e1 e8 b c
d1 e1 b ideal
d2 e8 b ideal
d3 e8 b ideal
d4 e8 b ideal
d5 e8 b ideal
d6 e8 b ideal
d7 e8 b ideal
d8 e8 b ideal
d9 e8 b ideal
.model ideal d is=1e-18 n=1 eg=1.11 xti=3
.ends
