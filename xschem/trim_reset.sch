v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {n-well at VREF, so X below VREF
and VREF before VDD bias no
junction} 80 -80 0 0 0.2 0.2 {}
T {0.15u/0.5u: returns X (about 40
fF) to VREF well inside the track
period, and the long gate keeps
its off leakage from lifting X
during conversion at ff_hot} 80 -40 0 0 0.2 0.2 {}
N -200 -100 0 -100 {lab=VREF}
N -200 0 -40 0 {lab=EN_B}
N 0 -100 0 -30 {lab=VREF}
N 0 -100 60 -100 {lab=VREF}
N 0 0 60 0 {lab=VREF}
N 0 30 0 60 {lab=X}
N 0 60 200 60 {lab=X}
N 60 -100 60 0 {lab=VREF}
C {iopin.sym} 200 60 0 0 {name=p1 lab=X}
C {ipin.sym} -200 0 0 0 {name=p2 lab=EN_B}
C {iopin.sym} -200 -100 2 0 {name=p3 lab=VREF}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 0 0 0 {name=M1
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
