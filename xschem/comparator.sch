v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock inverter} 160 -870 0 0 0.4 0.4 {}
T {first stage} 500 -870 0 0 0.4 0.4 {}
T {second stage and latch} 1190 -870 0 0 0.4 0.4 {}
T {set inverters} 2200 -870 0 0 0.4 0.4 {}
T {output latch} 2600 -870 0 0 0.4 0.4 {}
T {1u: sharp CLKB into
the tail gate} 330 -770 0 0 0.2 0.2 {}
T {0.5u: pulls CLKB low
to start integration} 330 -650 0 0 0.2 0.2 {}
T {1u/2u: about 4.4 uA a side
at tt, deeper weak
inversion and about 10 %
less noise than 1u/1u} 780 -770 0 0 0.2 0.2 {}
T {8u/0.2u in 4 fingers: weak
inversion (gm/id near 20),
about 9 fF at each input} 560 -400 0 1 0.2 0.2 {}
T {8u/0.2u in 4 fingers: weak
inversion (gm/id near 20),
about 9 fF at each input} 840 -400 0 0 0.2 0.2 {}
T {3u x 1u gate: about 45
fF on each Di node, sets
the noise near 220 uV
rms at tt} 410 -180 0 1 0.2 0.2 {}
T {3u x 1u gate: about 45
fF on each Di node, sets
the noise near 220 uV
rms at tt} 990 -180 0 0 0.2 0.2 {}
T {0.3u: clears Di within
the reset half, adds
little capacitance} 500 420 0 1 0.2 0.2 {}
T {0.3u: clears Di within
the reset half, adds
little capacitance} 900 420 0 0 0.2 0.2 {}
T {0.3u: precharge within
the reset half, small
for little clock
feedthrough} 1220 -600 0 1 0.2 0.2 {}
T {0.3u: precharge within
the reset half, small
for little clock
feedthrough} 1980 -600 0 0 0.2 0.2 {}
T {0.3u: restores the
high side, light
load} 1440 -600 0 1 0.2 0.2 {}
T {0.3u: restores the
high side, light
load} 1760 -600 0 0 0.2 0.2 {}
T {0.5u: regeneration
under 1 ns at tt} 1440 -150 0 1 0.2 0.2 {}
T {0.5u: regeneration
under 1 ns at tt} 1760 -150 0 0 0.2 0.2 {}
T {1u: trips at vtn, below
the pair source voltage
at vcm 0.05} 1380 420 0 1 0.2 0.2 {}
T {1u: trips at vtn, below
the pair source voltage
at vcm 0.05} 1820 420 0 0 0.2 0.2 {}
T {0.3u: same load on both
latch nodes whatever the
output state} 2370 -770 0 0 0.2 0.2 {}
T {0.3u: same load on both
latch nodes whatever the
output state} 2370 -530 0 0 0.2 0.2 {}
T {0.3u: same load on both
latch nodes whatever the
output state} 2370 120 0 0 0.2 0.2 {}
T {0.3u: same load on both
latch nodes whatever the
output state} 2370 360 0 0 0.2 0.2 {}
T {0.6u: two in series,
rise close to the fall} 2770 -780 0 0 0.2 0.2 {}
T {0.6u: two in series,
rise close to the fall} 2750 -590 0 0 0.2 0.2 {}
T {0.3u: drives one
flip-flop D input and
the other gate} 2660 -350 0 0 0.2 0.2 {}
T {0.3u: drives one
flip-flop D input and
the other gate} 2940 -350 0 1 0.2 0.2 {}
T {0.6u: two in series,
rise close to the fall} 2770 100 0 0 0.2 0.2 {}
T {0.6u: two in series,
rise close to the fall} 2750 270 0 0 0.2 0.2 {}
T {0.3u: drives one
flip-flop D input and
the other gate} 2690 460 0 1 0.2 0.2 {}
T {0.3u: drives one
flip-flop D input and
the other gate} 2910 460 0 0 0.2 0.2 {}
N 60 -680 190 -680 {lab=CLK}
N 60 -520 900 -520 {lab=INN}
N 60 -430 540 -430 {lab=INP}
N 100 -800 250 -800 {lab=VDD}
N 100 600 520 600 {lab=VSS}
N 190 -740 190 -680 {lab=CLK}
N 190 -740 210 -740 {lab=CLK}
N 190 -680 190 -620 {lab=CLK}
N 190 -620 210 -620 {lab=CLK}
N 250 -800 250 -770 {lab=VDD}
N 250 -800 310 -800 {lab=VDD}
N 250 -740 310 -740 {lab=VDD}
N 250 -710 250 -680 {lab=CLKB}
N 250 -680 250 -650 {lab=CLKB}
N 250 -680 660 -680 {lab=CLKB}
N 250 -620 310 -620 {lab=VSS}
N 250 -590 250 -570 {lab=VSS}
N 250 -570 310 -570 {lab=VSS}
N 310 -800 310 -740 {lab=VDD}
N 310 -800 700 -800 {lab=VDD}
N 310 -620 310 -570 {lab=VSS}
N 430 -300 430 -250 {lab=VDD}
N 430 -300 500 -300 {lab=VDD}
N 430 -250 430 -200 {lab=VDD}
N 430 -250 500 -250 {lab=VDD}
N 430 -200 500 -200 {lab=VDD}
N 500 -300 500 -280 {lab=VDD}
N 500 -220 500 -200 {lab=VDD}
N 520 450 520 600 {lab=VSS}
N 520 450 580 450 {lab=VSS}
N 520 600 580 600 {lab=VSS}
N 540 -250 580 -250 {lab=DP}
N 580 -480 580 -460 {lab=TAIL}
N 580 -480 700 -480 {lab=TAIL}
N 580 -430 640 -430 {lab=VDD}
N 580 -400 580 -250 {lab=DP}
N 580 -250 580 250 {lab=DP}
N 580 250 580 420 {lab=DP}
N 580 250 1490 250 {lab=DP}
N 580 480 580 600 {lab=VSS}
N 580 600 820 600 {lab=VSS}
N 620 450 700 450 {lab=CLKB}
N 700 -800 700 -710 {lab=VDD}
N 700 -800 760 -800 {lab=VDD}
N 700 -680 760 -680 {lab=VDD}
N 700 -650 700 -480 {lab=TAIL}
N 700 -480 820 -480 {lab=TAIL}
N 700 450 700 500 {lab=CLKB}
N 700 450 780 450 {lab=CLKB}
N 760 -800 760 -680 {lab=VDD}
N 760 -800 1230 -800 {lab=VDD}
N 760 -430 820 -430 {lab=VDD}
N 820 -480 820 -460 {lab=TAIL}
N 820 -400 820 -250 {lab=DN}
N 820 -250 820 100 {lab=DN}
N 820 -250 860 -250 {lab=DN}
N 820 100 820 420 {lab=DN}
N 820 100 1710 100 {lab=DN}
N 820 450 880 450 {lab=VSS}
N 820 480 820 600 {lab=VSS}
N 820 600 880 600 {lab=VSS}
N 860 -430 900 -430 {lab=INN}
N 880 450 880 600 {lab=VSS}
N 880 600 1390 600 {lab=VSS}
N 900 -520 900 -430 {lab=INN}
N 900 -300 900 -280 {lab=VDD}
N 900 -300 970 -300 {lab=VDD}
N 900 -250 970 -250 {lab=VDD}
N 900 -220 900 -200 {lab=VDD}
N 900 -200 970 -200 {lab=VDD}
N 970 -300 970 -250 {lab=VDD}
N 970 -250 970 -200 {lab=VDD}
N 1170 -680 1190 -680 {lab=CLK}
N 1230 -800 1230 -710 {lab=VDD}
N 1230 -800 1290 -800 {lab=VDD}
N 1230 -680 1290 -680 {lab=VDD}
N 1230 -650 1230 -620 {lab=SN_B}
N 1230 -620 1450 -620 {lab=SN_B}
N 1290 -800 1290 -680 {lab=VDD}
N 1290 -800 1390 -800 {lab=VDD}
N 1390 -800 1390 -680 {lab=VDD}
N 1390 -800 1450 -800 {lab=VDD}
N 1390 -680 1450 -680 {lab=VDD}
N 1390 -200 1450 -200 {lab=VSS}
N 1390 450 1390 600 {lab=VSS}
N 1390 450 1450 450 {lab=VSS}
N 1390 600 1450 600 {lab=VSS}
N 1450 -800 1450 -710 {lab=VDD}
N 1450 -800 1750 -800 {lab=VDD}
N 1450 -650 1450 -620 {lab=SN_B}
N 1450 -620 1450 -480 {lab=SN_B}
N 1450 -480 1450 -230 {lab=SN_B}
N 1450 -480 1710 -480 {lab=SN_B}
N 1450 -170 1450 420 {lab=XN}
N 1450 480 1450 600 {lab=VSS}
N 1450 600 1750 600 {lab=VSS}
N 1490 -680 1490 -400 {lab=SP_B}
N 1490 -400 1490 -200 {lab=SP_B}
N 1490 -400 1750 -400 {lab=SP_B}
N 1490 250 1490 450 {lab=DP}
N 1710 -680 1710 -480 {lab=SN_B}
N 1710 -480 1710 -200 {lab=SN_B}
N 1710 -480 2240 -480 {lab=SN_B}
N 1710 100 1710 450 {lab=DN}
N 1750 -800 1750 -710 {lab=VDD}
N 1750 -800 1810 -800 {lab=VDD}
N 1750 -680 1810 -680 {lab=VDD}
N 1750 -650 1750 -620 {lab=SP_B}
N 1750 -620 1750 -400 {lab=SP_B}
N 1750 -620 1970 -620 {lab=SP_B}
N 1750 -400 1750 -300 {lab=SP_B}
N 1750 -300 1750 -230 {lab=SP_B}
N 1750 -300 2140 -300 {lab=SP_B}
N 1750 -200 1810 -200 {lab=VSS}
N 1750 -170 1750 420 {lab=XP}
N 1750 450 1810 450 {lab=VSS}
N 1750 480 1750 600 {lab=VSS}
N 1750 600 1810 600 {lab=VSS}
N 1810 -800 1810 -680 {lab=VDD}
N 1810 -800 1910 -800 {lab=VDD}
N 1810 450 1810 600 {lab=VSS}
N 1810 600 2300 600 {lab=VSS}
N 1910 -800 1910 -680 {lab=VDD}
N 1910 -800 1970 -800 {lab=VDD}
N 1910 -680 1970 -680 {lab=VDD}
N 1970 -800 1970 -710 {lab=VDD}
N 1970 -800 2300 -800 {lab=VDD}
N 1970 -650 1970 -620 {lab=SP_B}
N 2010 -680 2030 -680 {lab=CLK}
N 2140 -300 2140 230 {lab=SP_B}
N 2140 230 2240 230 {lab=SP_B}
N 2240 -700 2240 -560 {lab=SN_B}
N 2240 -700 2260 -700 {lab=SN_B}
N 2240 -560 2240 -480 {lab=SN_B}
N 2240 -560 2260 -560 {lab=SN_B}
N 2240 160 2240 230 {lab=SP_B}
N 2240 160 2260 160 {lab=SP_B}
N 2240 230 2240 300 {lab=SP_B}
N 2240 300 2260 300 {lab=SP_B}
N 2300 -800 2300 -730 {lab=VDD}
N 2300 -800 2360 -800 {lab=VDD}
N 2300 -700 2360 -700 {lab=VDD}
N 2300 -670 2300 -630 {lab=SETN}
N 2300 -630 2300 -590 {lab=SETN}
N 2300 -630 2580 -630 {lab=SETN}
N 2300 -560 2360 -560 {lab=VSS}
N 2300 -530 2300 -380 {lab=VSS}
N 2300 -380 2360 -380 {lab=VSS}
N 2300 80 2300 130 {lab=VDD}
N 2300 80 2360 80 {lab=VDD}
N 2300 160 2360 160 {lab=VDD}
N 2300 190 2300 230 {lab=SETP}
N 2300 230 2300 270 {lab=SETP}
N 2300 230 2580 230 {lab=SETP}
N 2300 300 2360 300 {lab=VSS}
N 2300 330 2300 600 {lab=VSS}
N 2300 600 2360 600 {lab=VSS}
N 2360 -800 2360 -700 {lab=VDD}
N 2360 -800 2700 -800 {lab=VDD}
N 2360 -560 2360 -380 {lab=VSS}
N 2360 -380 2700 -380 {lab=VSS}
N 2360 80 2360 160 {lab=VDD}
N 2360 80 2700 80 {lab=VDD}
N 2360 300 2360 600 {lab=VSS}
N 2360 600 2700 600 {lab=VSS}
N 2580 -720 2580 -630 {lab=SETN}
N 2580 -720 2660 -720 {lab=SETN}
N 2580 -630 2580 -470 {lab=SETN}
N 2580 -470 2660 -470 {lab=SETN}
N 2580 140 2580 230 {lab=SETP}
N 2580 140 2660 140 {lab=SETP}
N 2580 230 2580 410 {lab=SETP}
N 2580 410 2660 410 {lab=SETP}
N 2640 -600 2700 -600 {lab=VDD}
N 2640 260 2700 260 {lab=VDD}
N 2700 -800 2700 -750 {lab=VDD}
N 2700 -800 2760 -800 {lab=VDD}
N 2700 -720 2760 -720 {lab=VDD}
N 2700 -690 2700 -630 {lab=ZP}
N 2700 -570 2700 -530 {lab=OUTP}
N 2700 -530 2700 -500 {lab=OUTP}
N 2700 -530 2900 -530 {lab=OUTP}
N 2700 -470 2800 -470 {lab=VSS}
N 2700 -440 2700 -380 {lab=VSS}
N 2700 -380 2800 -380 {lab=VSS}
N 2700 80 2700 110 {lab=VDD}
N 2700 80 2760 80 {lab=VDD}
N 2700 140 2760 140 {lab=VDD}
N 2700 170 2700 230 {lab=ZN}
N 2700 290 2700 320 {lab=OUTN}
N 2700 320 2700 380 {lab=OUTN}
N 2700 320 2900 320 {lab=OUTN}
N 2700 410 2800 410 {lab=VSS}
N 2700 440 2700 600 {lab=VSS}
N 2700 600 2800 600 {lab=VSS}
N 2740 -600 2980 -600 {lab=OUTN}
N 2740 260 3020 260 {lab=OUTP}
N 2760 -800 2760 -720 {lab=VDD}
N 2760 80 2760 140 {lab=VDD}
N 2800 -470 2800 -380 {lab=VSS}
N 2800 -470 2900 -470 {lab=VSS}
N 2800 -380 2900 -380 {lab=VSS}
N 2800 410 2800 600 {lab=VSS}
N 2800 410 2900 410 {lab=VSS}
N 2800 600 2900 600 {lab=VSS}
N 2900 -530 2900 -500 {lab=OUTP}
N 2900 -530 3020 -530 {lab=OUTP}
N 2900 -440 2900 -380 {lab=VSS}
N 2900 320 2900 380 {lab=OUTN}
N 2900 320 2980 320 {lab=OUTN}
N 2900 440 2900 600 {lab=VSS}
N 2940 -470 2980 -470 {lab=OUTN}
N 2940 410 3020 410 {lab=OUTP}
N 2980 -600 2980 -470 {lab=OUTN}
N 2980 -470 2980 320 {lab=OUTN}
N 2980 320 3200 320 {lab=OUTN}
N 3020 -530 3020 260 {lab=OUTP}
N 3020 -530 3200 -530 {lab=OUTP}
N 3020 260 3020 410 {lab=OUTP}
C {ipin.sym} 60 -430 0 0 {name=p1 lab=INP}
C {ipin.sym} 60 -520 0 0 {name=p2 lab=INN}
C {ipin.sym} 60 -680 0 0 {name=p3 lab=CLK}
C {opin.sym} 3200 -530 0 0 {name=p4 lab=OUTP}
C {opin.sym} 3200 320 0 0 {name=p5 lab=OUTN}
C {iopin.sym} 100 -800 2 0 {name=p6 lab=VDD}
C {iopin.sym} 100 600 2 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 -740 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 -620 0 0 {name=M2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -680 0 0 {name=M3
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -430 0 0 {name=M4
l=0.2u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -430 0 1 {name=M5
l=0.2u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 1 {name=M6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=M7
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -250 0 1 {name=M8
l=1u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -250 0 0 {name=M9
l=1u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1470 450 0 1 {name=M10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1730 450 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1730 -680 0 0 {name=M12
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1470 -680 0 1 {name=M13
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1730 -200 0 0 {name=M14
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1470 -200 0 1 {name=M15
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1990 -680 0 1 {name=M16
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1210 -680 0 0 {name=M17
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 160 0 0 {name=M18
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 300 0 0 {name=M19
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -700 0 0 {name=M20
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -560 0 0 {name=M21
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -720 0 0 {name=M22
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -600 0 1 {name=M23
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 -470 0 0 {name=M24
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 -470 0 1 {name=M25
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 140 0 0 {name=M26
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 260 0 1 {name=M27
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 410 0 0 {name=M28
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 410 0 1 {name=M29
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 250 -570 0 0 {name=p8 lab=VSS}
C {lab_wire.sym} 420 -680 0 0 {name=p9 lab=CLKB}
C {lab_wire.sym} 660 -480 0 0 {name=p10 lab=TAIL}
C {lab_pin.sym} 640 -430 0 1 {name=p11 lab=VDD}
C {lab_pin.sym} 760 -430 0 0 {name=p12 lab=VDD}
C {lab_pin.sym} 430 -300 0 0 {name=p13 lab=VDD}
C {lab_pin.sym} 970 -300 0 1 {name=p14 lab=VDD}
C {lab_wire.sym} 580 -100 0 0 {name=p15 lab=DP}
C {lab_wire.sym} 820 -100 0 0 {name=p16 lab=DN}
C {lab_pin.sym} 700 500 0 0 {name=p17 lab=CLKB}
C {lab_pin.sym} 1170 -680 0 0 {name=p18 lab=CLK}
C {lab_pin.sym} 2030 -680 0 1 {name=p19 lab=CLK}
C {lab_pin.sym} 1390 -200 0 0 {name=p20 lab=VSS}
C {lab_pin.sym} 1810 -200 0 1 {name=p21 lab=VSS}
C {lab_wire.sym} 1550 -480 0 0 {name=p22 lab=SN_B}
C {lab_wire.sym} 1690 -400 0 0 {name=p23 lab=SP_B}
C {lab_wire.sym} 1450 0 0 0 {name=p24 lab=XN}
C {lab_wire.sym} 1750 0 0 0 {name=p25 lab=XP}
C {lab_wire.sym} 2700 -660 0 0 {name=p26 lab=ZP}
C {lab_pin.sym} 2640 -600 0 0 {name=p27 lab=VDD}
C {lab_pin.sym} 2300 -380 0 0 {name=p28 lab=VSS}
C {lab_wire.sym} 2700 200 0 0 {name=p29 lab=ZN}
C {lab_pin.sym} 2640 260 0 0 {name=p30 lab=VDD}
C {lab_pin.sym} 2300 80 0 0 {name=p31 lab=VDD}
C {lab_wire.sym} 2400 -630 0 0 {name=p32 lab=SETN}
C {lab_wire.sym} 2400 230 0 0 {name=p33 lab=SETP}
