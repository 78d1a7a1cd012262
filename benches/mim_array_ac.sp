MiM array capacitance from three AC drives
* Each copy of the extracted cell ties its substrate to ground inside the subcircuit.

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include mim_array.spice
.temp 27
.option method=gear

* Drive the top plate, the bottom plate and both together
xtop top_a bot_a mim_array
vtop top_a 0 dc 0 ac 1
vtop_bot bot_a 0 dc 0

xbottom top_b bot_b mim_array
vbottom bot_b 0 dc 0 ac 1
vbottom_top top_b 0 dc 0

xboth plates plates mim_array
vboth plates 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c_top = -imag(i(vtop)) / omega * 1e15
let c_bottom = -imag(i(vbottom)) / omega * 1e15
let c_both = -imag(i(vboth)) / omega * 1e15
echo c_top = $&c_top
echo c_bottom = $&c_bottom
echo c_both = $&c_both
.endc
.end
