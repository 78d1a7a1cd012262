# Configuration for tests/test_benches.py: a straight row and a series row at one corner
include = "tests/cases/start_table/corners.toml"

[[spec]]
name = "vout_series"
figure = "steady.vout"
min = 1.0
corners = ["tt"]
reason = "a test configuration that names one corner"
at = {freq = 900e6, cseries = 10e-12}

[[spec]]
name = "startup"
figure = "startup.t90"
max = 50
at = {freq = 915e6}
