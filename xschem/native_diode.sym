v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L nf=@nf"
template="name=x1 W=6 L=0.9 nf=2"
}
V {}
S {}
E {}
L 4 0 -40 0 -10 {}
L 4 0 10 0 40 {}
L 4 -12.5 10 12.5 10 {}
L 4 -40 0 -20 0 {}
L 4 -20 0 -10 0 {dash=3}
B 5 -2.5 -42.5 2.5 -37.5 {name=a dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=k dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=b dir=in}
P 4 4 -12.5 -10 12.5 -10 0 10 -12.5 -10 {fill=true}
T {@symname} 17.5 -2.5 0 0 0.2 0.2 {}
T {@name} 17.5 -17.5 0 0 0.2 0.2 {}
T {a} 5 -37.5 0 0 0.15 0.15 {layer=7}
T {k} 5 27.5 0 0 0.15 0.15 {layer=7}
T {b} -37.5 -12.5 0 0 0.15 0.15 {layer=7}
