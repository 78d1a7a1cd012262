* Divider at its operating point
vsrc a 0 dc 1
r1 a b 1k
r2 b 0 1k
.control
op
print v(b)
.endc
.end
