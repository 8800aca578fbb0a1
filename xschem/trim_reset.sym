v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -20 -20 20 20 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
L 4 -40 0 -20 0 {}
B 5 -2.5 37.5 2.5 42.5 {name=X dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=EN_B dir=in}
B 5 -2.5 -42.5 2.5 -37.5 {name=VREF dir=inout}
T {@name} 25 -20 0 0 0.2 0.2 {}
T {@symname} 25 5 0 0 0.2 0.2 {}
