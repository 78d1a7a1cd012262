# Test input of rickl.sizes: garbled name
block = "rectifier"
name = ["mim_array"]
stages = 15
load = 1e6

# Diode-connected native NMOS, w per finger, in um
[diode]
w = 3.0
l = 0.9
fingers = 2

# MiM arrays, unit sides in um
[pump]
unit_w = 11.0
unit_l = 11.0
rows = 2
columns = 2

[coupling]
unit_w = 11.0
unit_l = 11.0
rows = 2
columns = 2

[storage]
unit_w = 20.0
unit_l = 20.0
rows = 5
columns = 5

# Guard ring, in um
[ring]
spacing = 1.0
width = 1.0
