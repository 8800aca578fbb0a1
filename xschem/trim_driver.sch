v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-ups from VREF, n-wells at VREF so VREF before VDD biases no junction} 60 -170 0 0 0.2 0.2 {}
T {0.3u: drives at most 8 trim units (17 fF), far inside the 150 ns window} 60 -150 0 0 0.2 0.2 {}
T {0.3u: series pair, each as wide as the plate driver's pull-down} 60 130 0 0 0.2 0.2 {}
N 0 -60 120 -60 {lab=OUT}
N 0 -60 0 60 {lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -90 0 0 {name=M1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -90 0 0 {name=M2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 90 0 0 {name=M3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 170 0 0 {name=M4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 0 -120 0 0 {name=p1 lab=VREF}
C {lab_pin.sym} 0 -90 0 1 {name=p2 lab=VREF}
C {lab_pin.sym} -40 -90 0 0 {name=p3 lab=A}
C {lab_pin.sym} 120 -120 0 0 {name=p4 lab=VREF}
C {lab_pin.sym} 120 -90 0 1 {name=p5 lab=VREF}
C {lab_pin.sym} 80 -90 0 0 {name=p6 lab=B}
C {lab_pin.sym} -40 90 0 0 {name=p7 lab=A}
C {lab_pin.sym} 0 90 0 1 {name=p8 lab=VSS}
C {lab_pin.sym} 0 120 0 1 {name=p9 lab=MID}
C {lab_pin.sym} 0 140 0 1 {name=p10 lab=MID}
C {lab_pin.sym} -40 170 0 0 {name=p11 lab=B}
C {lab_pin.sym} 0 170 0 1 {name=p12 lab=VSS}
C {lab_pin.sym} 0 200 0 0 {name=p13 lab=VSS}
C {lab_pin.sym} 0 0 0 1 {name=p19 lab=OUT}
C {ipin.sym} -200 -220 0 0 {name=p14 lab=A}
C {ipin.sym} -200 -190 0 0 {name=p15 lab=B}
C {iopin.sym} -200 -160 0 0 {name=p16 lab=OUT}
C {iopin.sym} -200 -130 0 0 {name=p17 lab=VREF}
C {iopin.sym} -200 -100 0 0 {name=p18 lab=VSS}
