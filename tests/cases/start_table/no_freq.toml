# Configuration for tests/test_benches.py: a steady row without its carrier frequency
[[corner]]
name = "tt"
process = "tt"
vdd = 1.0
temp = 27

[[spec]]
name = "vout"
figure = "steady.vout"
min = 1.0
