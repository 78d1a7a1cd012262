PNP array emitter-base voltage and delta-VBE at equal total current
* Base and collector are grounded; e1 takes 20 nA into one unit and e8 the same 20 nA shared by its eight.

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include pnp_array.spice

xarray e1 e8 0 0 pnp_array
ie1 0 e1 dc 20n
ie8 0 e8 dc 20n

.control
set num_threads=1
foreach celsius -40 27 125
  option temp=$celsius
  op
  let veb = v(e1)
  let delta = v(e1) - v(e8)
  echo temp $celsius veb $&veb delta $&delta
end
.endc
.end
