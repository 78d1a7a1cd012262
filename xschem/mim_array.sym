v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L MF=@MF"
template="name=x1 W=11 L=11 MF=4"
}
V {}
S {}
E {}
L 4 0 -40 0 -5 {}
L 4 0 5 0 40 {}
L 4 -15 -5 15 -5 {}
L 4 -15 5 15 5 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=top dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=bot dir=inout}
T {@symname} 20 -2.5 0 0 0.2 0.2 {}
T {@name} 20 -17.5 0 0 0.2 0.2 {}
T {top} 5 -37.5 0 0 0.15 0.15 {layer=7}
T {bot} 5 27.5 0 0 0.15 0.15 {layer=7}
