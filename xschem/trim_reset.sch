v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {n-well at VREF, so X below VREF and VREF before VDD bias no junction} 40 -60 0 0 0.2 0.2 {}
T {0.15u/0.5u: returns X (about 40 fF) to VREF well inside the track period,} 40 -40 0 0 0.2 0.2 {}
T {and the long gate keeps its off leakage from lifting X during conversion at ff_hot} 40 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 0 0 0 {name=M1
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 0 -30 0 0 {name=p1 lab=VREF}
C {lab_pin.sym} 0 0 0 1 {name=p2 lab=VREF}
C {lab_pin.sym} -40 0 0 0 {name=p3 lab=EN_B}
C {lab_pin.sym} 0 30 0 0 {name=p4 lab=X}
C {iopin.sym} -200 -100 0 0 {name=p5 lab=X}
C {ipin.sym} -200 -70 0 0 {name=p6 lab=EN_B}
C {iopin.sym} -200 -40 0 0 {name=p7 lab=VREF}
