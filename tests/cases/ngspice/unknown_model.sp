* Transistor of a model that no library holds
vsrc a 0 dc 1
m1 a a 0 0 nomodel w=1u l=1u
.op
.end
