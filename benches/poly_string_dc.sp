Poly string resistance from DC drives at three temperatures
* The substrate of every copy is ground. 1 V across at most 60 segments keeps the kit's voltage terms under 1e-4.

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include poly_string.spice

* Drive the whole string, the first end to the tap and the tap to the last end
xwhole whole_p 0 whole_t 0 poly_string
vwhole whole_p 0 dc 1

xshort short_p short_n 0 0 poly_string
vshort short_p 0 dc 1

xlong long_p 0 long_t 0 poly_string
vlong long_t 0 dc 1

.control
set num_threads=1
foreach temperature -40 27 125
  option temp=$temperature
  op
  let r_whole = -1 / i(vwhole)
  let r_short = -1 / i(vshort)
  let r_long = -1 / i(vlong)
  echo r_whole_$temperature = $&r_whole
  echo r_short_$temperature = $&r_short
  echo r_long_$temperature = $&r_long
end
.endc
.end
