v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-ups from VREF, n-wells at
VREF so VREF before VDD biases no
junction} 280 -200 0 0 0.2 0.2 {}
T {0.3u: drives at most 8 trim units
(17 fF), far inside the 150 ns
window} 280 -160 0 0 0.2 0.2 {}
T {0.3u: series pair, each as wide as
the plate driver's pull-down} 80 40 0 0 0.2 0.2 {}
N -240 -220 0 -220 {lab=VREF}
N -240 -130 -80 -130 {lab=A}
N -240 120 -160 120 {lab=B}
N -240 220 0 220 {lab=VSS}
N -160 -190 -160 120 {lab=B}
N -160 -190 120 -190 {lab=B}
N -160 120 -40 120 {lab=B}
N -80 -130 -80 0 {lab=A}
N -80 -130 -40 -130 {lab=A}
N -80 0 -40 0 {lab=A}
N 0 -220 0 -170 {lab=VREF}
N 0 -220 200 -220 {lab=VREF}
N 0 -170 0 -160 {lab=VREF}
N 0 -170 60 -170 {lab=VREF}
N 0 -130 60 -130 {lab=VREF}
N 0 -100 0 -60 {lab=OUT}
N 0 -60 0 -30 {lab=OUT}
N 0 -60 200 -60 {lab=OUT}
N 0 0 60 0 {lab=VSS}
N 0 30 0 90 {lab=MID}
N 0 120 60 120 {lab=VSS}
N 0 150 0 220 {lab=VSS}
N 0 220 60 220 {lab=VSS}
N 60 -170 60 -130 {lab=VREF}
N 60 0 60 120 {lab=VSS}
N 60 120 60 220 {lab=VSS}
N 120 -190 120 -130 {lab=B}
N 120 -130 160 -130 {lab=B}
N 200 -220 200 -160 {lab=VREF}
N 200 -220 260 -220 {lab=VREF}
N 200 -130 260 -130 {lab=VREF}
N 200 -100 200 -60 {lab=OUT}
N 200 -60 400 -60 {lab=OUT}
N 260 -220 260 -130 {lab=VREF}
C {ipin.sym} -240 -130 0 0 {name=p1 lab=A}
C {ipin.sym} -240 120 0 0 {name=p2 lab=B}
C {iopin.sym} 400 -60 0 0 {name=p3 lab=OUT}
C {iopin.sym} -240 -220 2 0 {name=p4 lab=VREF}
C {iopin.sym} -240 220 2 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -130 0 0 {name=M1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -130 0 0 {name=M2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=M3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 120 0 0 {name=M4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_wire.sym} 0 60 0 0 {name=p6 lab=MID}
