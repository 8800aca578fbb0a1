v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sized at ss_cold (1.08 V, -20 C), where both devices are near threshold at 0.45 V to 0.55 V:} -160 -190 0 0 0.2 0.2 {}
T {a 0.3 V step into 0.55 V through 1 kOhm settles to 0.1 mV on 1.23 pF in one period} -160 -170 0 0 0.2 0.2 {}
T {2u in 2 fingers: the NMOS carries the low half of the input range} 60 -110 0 0 0.2 0.2 {}
T {3u in 2 fingers: the PMOS carries the high half, weaker per width, kept under 2x to limit injection} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M1
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M2
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=p1 lab=IN}
C {lab_pin.sym} 20 -70 0 1 {name=p2 lab=OUT}
C {lab_pin.sym} -20 -100 0 0 {name=p3 lab=EN}
C {lab_pin.sym} 20 -100 0 1 {name=p4 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=p5 lab=IN}
C {lab_pin.sym} 20 70 0 1 {name=p6 lab=OUT}
C {lab_pin.sym} -20 100 0 0 {name=p13 lab=EN_B}
C {lab_pin.sym} 20 100 0 1 {name=p14 lab=VDD}
C {ipin.sym} -200 -120 0 0 {name=p7 lab=IN}
C {iopin.sym} -200 -90 0 0 {name=p8 lab=OUT}
C {ipin.sym} -200 -60 0 0 {name=p9 lab=EN}
C {ipin.sym} -200 -30 0 0 {name=p10 lab=EN_B}
C {iopin.sym} -200 0 0 0 {name=p11 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p12 lab=VSS}
