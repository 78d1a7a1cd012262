* Control expression that ngspice refuses and then exits 0
vsrc a 0 dc 1
r1 a 0 1k
.control
op
let half = 1 +
print half
.endc
.end
