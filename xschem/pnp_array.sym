v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -30 -20 30 {}
L 4 -40 0 -20 0 {}
L 4 -20 -10 0 -30 {}
L 4 0 -30 0 -40 {}
L 4 -20 10 0 30 {}
L 4 0 30 0 40 {}
L 4 -20 -15 20 -30 {}
L 4 20 -30 20 -40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=e1 dir=inout}
B 5 17.5 -42.5 22.5 -37.5 {name=e8 dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=b dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=c dir=inout}
T {@symname} 10 -2.5 0 0 0.2 0.2 {}
T {@name} 10 -17.5 0 0 0.2 0.2 {}
T {e1} -15 -50 0 0 0.15 0.15 {layer=7}
T {e8} 25 -50 0 0 0.15 0.15 {layer=7}
T {b} -37.5 -12.5 0 0 0.15 0.15 {layer=7}
T {c} 5 27.5 0 0 0.15 0.15 {layer=7}
