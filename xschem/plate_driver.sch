v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-up from VREF, n-well at VREF so VREF before VDD biases no junction} 40 -150 0 0 0.2 0.2 {}
T {0.6u: twice the NMOS width to balance the edges into 255 units} 40 -130 0 0 0.2 0.2 {}
T {0.3u: the C8 plates (0.6 pF) settle to 1/4 LSB in far less than 150 ns at ss_cold} 40 120 0 0 0.2 0.2 {}
N 0 -60 0 60 {lab=OUT}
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
C {lab_pin.sym} 0 -120 0 0 {name=p1 lab=VREF}
C {lab_pin.sym} 0 -90 0 1 {name=p2 lab=VREF}
C {lab_pin.sym} -40 -90 0 0 {name=p3 lab=IN}
C {lab_pin.sym} 0 120 0 0 {name=p4 lab=VSS}
C {lab_pin.sym} 0 90 0 1 {name=p5 lab=VSS}
C {lab_pin.sym} -40 90 0 0 {name=p6 lab=IN}
C {lab_pin.sym} 0 0 0 1 {name=p7 lab=OUT}
C {ipin.sym} -200 -200 0 0 {name=p9 lab=IN}
C {iopin.sym} -200 -170 0 0 {name=p10 lab=OUT}
C {iopin.sym} -200 -140 0 0 {name=p11 lab=VREF}
C {iopin.sym} -200 -110 0 0 {name=p12 lab=VSS}
