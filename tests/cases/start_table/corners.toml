# Corners and a straight row for tests/cases/start_table/two_rows.toml
[[corner]]
name = "tt"
process = "tt"
vdd = 1.0
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.0
temp = -40

[[spec]]
name = "vout_band"
figure = "steady.vout"
min = 0.9
at = {freq = [860e6, 960e6]}
