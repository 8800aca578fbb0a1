v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-up from VREF, n-well at VREF
so VREF before VDD biases no
junction} 80 -170 0 0 0.2 0.2 {}
T {0.6u: twice the NMOS width to
balance the edges into 255 units} 80 -130 0 0 0.2 0.2 {}
T {0.3u: the C8 plates (0.6 pF)
settle to 1/4 LSB in far less than
150 ns at ss_cold} 80 80 0 0 0.2 0.2 {}
N -240 -200 0 -200 {lab=VREF}
N -240 0 -80 0 {lab=IN}
N -240 200 0 200 {lab=VSS}
N -80 -90 -80 0 {lab=IN}
N -80 -90 -40 -90 {lab=IN}
N -80 0 -80 90 {lab=IN}
N -80 90 -40 90 {lab=IN}
N 0 -200 0 -120 {lab=VREF}
N 0 -200 60 -200 {lab=VREF}
N 0 -90 60 -90 {lab=VREF}
N 0 -60 0 0 {lab=OUT}
N 0 0 0 60 {lab=OUT}
N 0 0 200 0 {lab=OUT}
N 0 90 60 90 {lab=VSS}
N 0 120 0 200 {lab=VSS}
N 0 200 60 200 {lab=VSS}
N 60 -200 60 -90 {lab=VREF}
N 60 90 60 200 {lab=VSS}
C {ipin.sym} -240 0 0 0 {name=p1 lab=IN}
C {iopin.sym} 200 0 0 0 {name=p2 lab=OUT}
C {iopin.sym} -240 -200 2 0 {name=p3 lab=VREF}
C {iopin.sym} -240 200 2 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -90 0 0 {name=M1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 90 0 0 {name=M2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
