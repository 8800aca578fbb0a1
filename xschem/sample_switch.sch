v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sized at ss_cold (1.08 V, -20 C), where both devices are near threshold at 0.45 V to 0.55 V:
a 0.3 V step into 0.55 V through 1 kOhm settles to 0.1 mV on 1.23 pF in one period} -240 -300 0 0 0.2 0.2 {}
T {3u in 2 fingers: the PMOS carries the high half,
weaker per width, kept under 2x to limit injection} 170 -130 0 0 0.2 0.2 {}
T {2u in 2 fingers: the NMOS carries
the low half of the input range} 170 90 0 0 0.2 0.2 {}
N -240 0 20 0 {lab=IN}
N 20 -50 20 0 {lab=IN}
N 20 0 20 50 {lab=IN}
N -240 -80 -20 -80 {lab=EN_B}
N -240 80 -20 80 {lab=EN}
N 20 -140 20 -110 {lab=OUT}
N 20 -140 140 -140 {lab=OUT}
N 140 -140 140 0 {lab=OUT}
N 140 0 140 140 {lab=OUT}
N 20 140 140 140 {lab=OUT}
N 20 110 20 140 {lab=OUT}
N 140 0 240 0 {lab=OUT}
N 20 -80 80 -80 {lab=VDD}
N 20 80 80 80 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M1
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M2
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {ipin.sym} -240 0 0 0 {name=p7 lab=IN}
C {iopin.sym} 240 0 0 0 {name=p8 lab=OUT}
C {ipin.sym} -240 80 0 0 {name=p9 lab=EN}
C {ipin.sym} -240 -80 0 0 {name=p10 lab=EN_B}
C {iopin.sym} 0 -220 0 0 {name=p11 lab=VDD}
C {iopin.sym} 0 220 0 0 {name=p12 lab=VSS}
C {lab_pin.sym} 80 -80 0 1 {name=p1 lab=VDD}
C {lab_pin.sym} 80 80 0 1 {name=p2 lab=VSS}
