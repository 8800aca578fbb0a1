v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 -90 0 0 {name=p2 lab=INN}
C {ipin.sym} -200 -60 0 0 {name=p3 lab=CLK}
C {opin.sym} -200 -30 0 0 {name=p4 lab=OUTP}
C {opin.sym} -200 0 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -200 30 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 60 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -130 0 1 {name=p8 lab=VDD}
C {lab_pin.sym} 120 -70 0 1 {name=p9 lab=CLKB}
C {lab_pin.sym} 80 -100 0 0 {name=p10 lab=CLK}
C {lab_pin.sym} 120 -100 0 1 {name=p11 lab=VDD}
T {1u: sharp CLKB into the tail gate} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -130 0 1 {name=p12 lab=CLKB}
C {lab_pin.sym} 1020 -70 0 1 {name=p13 lab=VSS}
C {lab_pin.sym} 980 -100 0 0 {name=p14 lab=CLK}
C {lab_pin.sym} 1020 -100 0 1 {name=p15 lab=VSS}
T {0.5u: pulls CLKB low to start integration} 960 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -100 0 0 {name=M3
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -130 0 1 {name=p16 lab=VDD}
C {lab_pin.sym} 1920 -70 0 1 {name=p17 lab=TAIL}
C {lab_pin.sym} 1880 -100 0 0 {name=p18 lab=CLKB}
C {lab_pin.sym} 1920 -100 0 1 {name=p19 lab=VDD}
T {1u/2u: about 4.4 uA a side at tt, deeper weak inversion and about 10 % less noise than 1u/1u} 1860 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -100 0 0 {name=M4
l=0.2u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 -130 0 1 {name=p20 lab=TAIL}
C {lab_pin.sym} 2820 -70 0 1 {name=p21 lab=DP}
C {lab_pin.sym} 2780 -100 0 0 {name=p22 lab=INP}
C {lab_pin.sym} 2820 -100 0 1 {name=p23 lab=VDD}
T {8u/0.2u in 4 fingers: weak inversion (gm/id near 20), about 9 fF at each input} 2760 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 160 0 0 {name=M5
l=0.2u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 130 0 1 {name=p24 lab=TAIL}
C {lab_pin.sym} 120 190 0 1 {name=p25 lab=DN}
C {lab_pin.sym} 80 160 0 0 {name=p26 lab=INN}
C {lab_pin.sym} 120 160 0 1 {name=p27 lab=VDD}
T {8u/0.2u in 4 fingers: weak inversion (gm/id near 20), about 9 fF at each input} 60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=M6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 130 0 1 {name=p28 lab=DP}
C {lab_pin.sym} 1020 190 0 1 {name=p29 lab=VSS}
C {lab_pin.sym} 980 160 0 0 {name=p30 lab=CLKB}
C {lab_pin.sym} 1020 160 0 1 {name=p31 lab=VSS}
T {0.3u: clears Di within the reset half, adds little capacitance} 960 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 160 0 0 {name=M7
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 130 0 1 {name=p32 lab=DN}
C {lab_pin.sym} 1920 190 0 1 {name=p33 lab=VSS}
C {lab_pin.sym} 1880 160 0 0 {name=p34 lab=CLKB}
C {lab_pin.sym} 1920 160 0 1 {name=p35 lab=VSS}
T {0.3u: clears Di within the reset half, adds little capacitance} 1860 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 160 0 0 {name=M8
l=1u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 130 0 1 {name=p36 lab=VDD}
C {lab_pin.sym} 2820 190 0 1 {name=p37 lab=VDD}
C {lab_pin.sym} 2780 160 0 0 {name=p38 lab=DP}
C {lab_pin.sym} 2820 160 0 1 {name=p39 lab=VDD}
T {3u x 1u gate: about 45 fF on each Di node, sets the noise near 220 uV rms at tt} 2760 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 420 0 0 {name=M9
l=1u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 390 0 1 {name=p40 lab=VDD}
C {lab_pin.sym} 120 450 0 1 {name=p41 lab=VDD}
C {lab_pin.sym} 80 420 0 0 {name=p42 lab=DN}
C {lab_pin.sym} 120 420 0 1 {name=p43 lab=VDD}
T {3u x 1u gate: about 45 fF on each Di node, sets the noise near 220 uV rms at tt} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 420 0 0 {name=M10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 390 0 1 {name=p44 lab=XN}
C {lab_pin.sym} 1020 450 0 1 {name=p45 lab=VSS}
C {lab_pin.sym} 980 420 0 0 {name=p46 lab=DP}
C {lab_pin.sym} 1020 420 0 1 {name=p47 lab=VSS}
T {1u: trips at vtn, below the pair source voltage at vcm 0.05} 960 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 420 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 390 0 1 {name=p48 lab=XP}
C {lab_pin.sym} 1920 450 0 1 {name=p49 lab=VSS}
C {lab_pin.sym} 1880 420 0 0 {name=p50 lab=DN}
C {lab_pin.sym} 1920 420 0 1 {name=p51 lab=VSS}
T {1u: trips at vtn, below the pair source voltage at vcm 0.05} 1860 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 420 0 0 {name=M12
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 390 0 1 {name=p52 lab=VDD}
C {lab_pin.sym} 2820 450 0 1 {name=p53 lab=SP_B}
C {lab_pin.sym} 2780 420 0 0 {name=p54 lab=SN_B}
C {lab_pin.sym} 2820 420 0 1 {name=p55 lab=VDD}
T {0.3u: restores the high side, light load} 2760 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 680 0 0 {name=M13
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 650 0 1 {name=p56 lab=VDD}
C {lab_pin.sym} 120 710 0 1 {name=p57 lab=SN_B}
C {lab_pin.sym} 80 680 0 0 {name=p58 lab=SP_B}
C {lab_pin.sym} 120 680 0 1 {name=p59 lab=VDD}
T {0.3u: restores the high side, light load} 60 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 680 0 0 {name=M14
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 650 0 1 {name=p60 lab=SP_B}
C {lab_pin.sym} 1020 710 0 1 {name=p61 lab=XP}
C {lab_pin.sym} 980 680 0 0 {name=p62 lab=SN_B}
C {lab_pin.sym} 1020 680 0 1 {name=p63 lab=VSS}
T {0.5u: regeneration under 1 ns at tt} 960 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 680 0 0 {name=M15
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 650 0 1 {name=p64 lab=SN_B}
C {lab_pin.sym} 1920 710 0 1 {name=p65 lab=XN}
C {lab_pin.sym} 1880 680 0 0 {name=p66 lab=SP_B}
C {lab_pin.sym} 1920 680 0 1 {name=p67 lab=VSS}
T {0.5u: regeneration under 1 ns at tt} 1860 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 680 0 0 {name=M16
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 650 0 1 {name=p68 lab=VDD}
C {lab_pin.sym} 2820 710 0 1 {name=p69 lab=SP_B}
C {lab_pin.sym} 2780 680 0 0 {name=p70 lab=CLK}
C {lab_pin.sym} 2820 680 0 1 {name=p71 lab=VDD}
T {0.3u: precharge within the reset half, small for little clock feedthrough} 2760 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 940 0 0 {name=M17
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 910 0 1 {name=p72 lab=VDD}
C {lab_pin.sym} 120 970 0 1 {name=p73 lab=SN_B}
C {lab_pin.sym} 80 940 0 0 {name=p74 lab=CLK}
C {lab_pin.sym} 120 940 0 1 {name=p75 lab=VDD}
T {0.3u: precharge within the reset half, small for little clock feedthrough} 60 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 940 0 0 {name=M18
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 910 0 1 {name=p76 lab=VDD}
C {lab_pin.sym} 1020 970 0 1 {name=p77 lab=SETP}
C {lab_pin.sym} 980 940 0 0 {name=p78 lab=SP_B}
C {lab_pin.sym} 1020 940 0 1 {name=p79 lab=VDD}
T {0.3u: same load on both latch nodes whatever the output state} 960 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 940 0 0 {name=M19
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 910 0 1 {name=p80 lab=SETP}
C {lab_pin.sym} 1920 970 0 1 {name=p81 lab=VSS}
C {lab_pin.sym} 1880 940 0 0 {name=p82 lab=SP_B}
C {lab_pin.sym} 1920 940 0 1 {name=p83 lab=VSS}
T {0.3u: same load on both latch nodes whatever the output state} 1860 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 940 0 0 {name=M20
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 910 0 1 {name=p84 lab=VDD}
C {lab_pin.sym} 2820 970 0 1 {name=p85 lab=SETN}
C {lab_pin.sym} 2780 940 0 0 {name=p86 lab=SN_B}
C {lab_pin.sym} 2820 940 0 1 {name=p87 lab=VDD}
T {0.3u: same load on both latch nodes whatever the output state} 2760 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1200 0 0 {name=M21
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 1170 0 1 {name=p88 lab=SETN}
C {lab_pin.sym} 120 1230 0 1 {name=p89 lab=VSS}
C {lab_pin.sym} 80 1200 0 0 {name=p90 lab=SN_B}
C {lab_pin.sym} 120 1200 0 1 {name=p91 lab=VSS}
T {0.3u: same load on both latch nodes whatever the output state} 60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=M22
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1170 0 1 {name=p92 lab=VDD}
C {lab_pin.sym} 1020 1230 0 1 {name=p93 lab=ZP}
C {lab_pin.sym} 980 1200 0 0 {name=p94 lab=SETN}
C {lab_pin.sym} 1020 1200 0 1 {name=p95 lab=VDD}
T {0.6u: two in series, rise close to the fall} 960 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1200 0 0 {name=M23
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 1170 0 1 {name=p96 lab=ZP}
C {lab_pin.sym} 1920 1230 0 1 {name=p97 lab=OUTP}
C {lab_pin.sym} 1880 1200 0 0 {name=p98 lab=OUTN}
C {lab_pin.sym} 1920 1200 0 1 {name=p99 lab=VDD}
T {0.6u: two in series, rise close to the fall} 1860 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=M24
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 1170 0 1 {name=p100 lab=OUTP}
C {lab_pin.sym} 2820 1230 0 1 {name=p101 lab=VSS}
C {lab_pin.sym} 2780 1200 0 0 {name=p102 lab=SETN}
C {lab_pin.sym} 2820 1200 0 1 {name=p103 lab=VSS}
T {0.3u: drives one flip-flop D input and the other gate} 2760 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1460 0 0 {name=M25
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 1430 0 1 {name=p104 lab=OUTP}
C {lab_pin.sym} 120 1490 0 1 {name=p105 lab=VSS}
C {lab_pin.sym} 80 1460 0 0 {name=p106 lab=OUTN}
C {lab_pin.sym} 120 1460 0 1 {name=p107 lab=VSS}
T {0.3u: drives one flip-flop D input and the other gate} 60 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1460 0 0 {name=M26
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1430 0 1 {name=p108 lab=VDD}
C {lab_pin.sym} 1020 1490 0 1 {name=p109 lab=ZN}
C {lab_pin.sym} 980 1460 0 0 {name=p110 lab=SETP}
C {lab_pin.sym} 1020 1460 0 1 {name=p111 lab=VDD}
T {0.6u: two in series, rise close to the fall} 960 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1460 0 0 {name=M27
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 1430 0 1 {name=p112 lab=ZN}
C {lab_pin.sym} 1920 1490 0 1 {name=p113 lab=OUTN}
C {lab_pin.sym} 1880 1460 0 0 {name=p114 lab=OUTP}
C {lab_pin.sym} 1920 1460 0 1 {name=p115 lab=VDD}
T {0.6u: two in series, rise close to the fall} 1860 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1460 0 0 {name=M28
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 1430 0 1 {name=p116 lab=OUTN}
C {lab_pin.sym} 2820 1490 0 1 {name=p117 lab=VSS}
C {lab_pin.sym} 2780 1460 0 0 {name=p118 lab=SETP}
C {lab_pin.sym} 2820 1460 0 1 {name=p119 lab=VSS}
T {0.3u: drives one flip-flop D input and the other gate} 2760 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1720 0 0 {name=M29
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 1690 0 1 {name=p120 lab=OUTN}
C {lab_pin.sym} 120 1750 0 1 {name=p121 lab=VSS}
C {lab_pin.sym} 80 1720 0 0 {name=p122 lab=OUTP}
C {lab_pin.sym} 120 1720 0 1 {name=p123 lab=VSS}
T {0.3u: drives one flip-flop D input and the other gate} 60 1770 0 0 0.2 0.2 {}
