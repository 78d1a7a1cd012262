v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 -50 0 {}
L 4 50 0 80 0 {}
L 4 0 30 0 60 {}
L 4 -50 -30 50 -30 {}
L 4 -50 30 50 30 {}
L 4 -50 -30 -50 30 {}
L 4 50 -30 50 30 {}
L 4 -30 -10 -10 -10 {}
L 4 -10 -10 10 10 {}
L 4 10 10 30 10 {}
L 4 -30 0 30 0 {dash=3}
B 5 -82.5 -2.5 -77.5 2.5 {name=rf dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -50 -52.5 0 0 0.2 0.2 {}
T {@name} 55 -22.5 0 0 0.2 0.2 {}
T {rf} -75 -12.5 0 0 0.15 0.15 {layer=7}
T {out} 60 -12.5 0 0 0.15 0.15 {layer=7}
T {vss} 5 47.5 0 0 0.15 0.15 {layer=7}
