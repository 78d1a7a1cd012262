v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -40 0 -10 0 {}
L 4 10 0 40 0 {}
B 4 -10 -40 10 40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=p dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=n dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=t10 dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=vss dir=inout}
T {@symname} 20 -40 0 0 0.2 0.2 {}
T {@name} 20 -55 0 0 0.2 0.2 {}
T {p} 5 -57.5 0 0 0.15 0.15 {layer=7}
T {n} 5 47.5 0 0 0.15 0.15 {layer=7}
T {t10} 20 -15 0 0 0.15 0.15 {layer=7}
T {vss} -37.5 -15 0 0 0.15 0.15 {layer=7}
