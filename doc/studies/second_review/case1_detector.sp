Detector release threshold at low rails
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param r2 = 4.4meg
.param r1 = {5.95 * r2}

vrail rail 0 0

* Branch 1, one unit
r1p rail p {r1}
xq1 0 0 p sky130_fd_pr__pnp_05v5_W0p68L0p68

* Branch 2, eight units behind r2
r1n rail n {r1}
r2n n m {r2}
xq2 0 0 m sky130_fd_pr__pnp_05v5_W0p68L0p68
xq3 0 0 m sky130_fd_pr__pnp_05v5_W0p68L0p68
xq4 0 0 m sky130_fd_pr__pnp_05v5_W0p68L0p68
xq5 0 0 m sky130_fd_pr__pnp_05v5_W0p68L0p68
xq6 0 0 m sky130_fd_pr__pnp_05v5_W0p68L0p68
xq7 0 0 m sky130_fd_pr__pnp_05v5_W0p68L0p68
xq8 0 0 m sky130_fd_pr__pnp_05v5_W0p68L0p68
xq9 0 0 m sky130_fd_pr__pnp_05v5_W0p68L0p68

.control
set num_threads=1
save v(rail) v(p) v(n) @r1p[i]
foreach t -40 27 125
  option temp=$t
  dc vrail 0 1.5 1m
  let delta = v(p) - v(n)
  let current_one = @r1p[i]
  echo "temp = $t"

  * Ideal-comparator release, where v(n) overtakes v(p)
  meas dc vrel when delta=0 fall=last

  * Differential at fixed rails
  meas dc delta_0v40 find delta at=0.40
  meas dc delta_0v50 find delta at=0.50
  meas dc delta_0v60 find delta at=0.60
  meas dc delta_0v65 find delta at=0.65
  meas dc delta_0v70 find delta at=0.70
  meas dc delta_0v80 find delta at=0.80

  * Rails where a 10 mV offset toward n flips the comparator
  meas dc window_top when delta=0.01 rise=1
  meas dc offset_release when delta=0.01 fall=last
  meas dc delta_peak max delta

  * Emitter voltage of one unit at 20 nA
  meas dc emitter_20n find v(p) when current_one=20n
end
.endc
.end
