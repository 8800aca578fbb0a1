v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -40 -30 40 {}
L 4 -30 -40 40 0 {}
L 4 -30 40 40 0 {}
L 4 -50 -20 -30 -20 {}
L 4 -50 20 -30 20 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 40 -20 40 20 {}
L 4 -10 40 -10 60 {}
L 4 0 -60 0 -35 {}
L 4 10 35 10 60 {}
B 5 -52.5 -22.5 -47.5 -17.5 {name=INP dir=in}
B 5 -52.5 17.5 -47.5 22.5 {name=INN dir=in}
B 5 -12.5 57.5 -7.5 62.5 {name=CLK dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=OUTP dir=out}
B 5 57.5 17.5 62.5 22.5 {name=OUTN dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 7.5 57.5 12.5 62.5 {name=VSS dir=inout}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {@symname} -30 65 0 0 0.2 0.2 {}
T {+} -26 -28 0 0 0.2 0.2 {}
T {-} -26 12 0 0 0.2 0.2 {}
