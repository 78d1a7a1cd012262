* Stand-in with the wrong subcircuit name, which the deck cannot instantiate
.subckt poly_strung p n t10 vss
r1 p t10 1meg
r2 t10 n 5meg
.ends
