v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=NBIAS}
C {ipin.sym} -600 -780 0 0 {name=p2 lab=NCAS}
C {iopin.sym} -600 -760 0 0 {name=p3 lab=Y0}
C {iopin.sym} -600 -740 0 0 {name=p4 lab=Y1}
C {iopin.sym} -600 -720 0 0 {name=p5 lab=Y2}
C {iopin.sym} -600 -700 0 0 {name=p6 lab=Y3}
C {iopin.sym} -600 -680 0 0 {name=p7 lab=Y4}
C {iopin.sym} -600 -660 0 0 {name=p8 lab=Y5}
C {iopin.sym} -600 -640 0 0 {name=p9 lab=Y6}
C {iopin.sym} -600 -620 0 0 {name=p10 lab=YH}
C {iopin.sym} -600 -600 0 0 {name=p11 lab=REFD}
C {iopin.sym} -600 -580 0 0 {name=p12 lab=VSS}
T {unit sinks and their cascodes, one instance per unit as drawn} -600 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MU0 l=160u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=X0}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=NBIAS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {unit, W*L = 80 um2 for about 1% matching
weak to moderate inversion at 0.75 nA
narrow and long to keep NBIAS above 0.08 V} 40 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MC0 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l5 lab=Y0}
C {lab_pin.sym} 20 -220 0 0 {name=l6 lab=X0}
C {lab_pin.sym} -20 -250 0 0 {name=l7 lab=NCAS}
C {lab_pin.sym} 20 -250 0 0 {name=l8 lab=VSS}
T {cascode, one per unit because each layout row
holds a unit and its own cascode} 40 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MU1[1:0] l=160u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=X1[1:0]}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=NBIAS}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {bit 1, 2 units} 440 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -250 0 0 {name=MC1[1:0] l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l13 lab=Y1}
C {lab_pin.sym} 420 -220 0 0 {name=l14 lab=X1[1:0]}
C {lab_pin.sym} 380 -250 0 0 {name=l15 lab=NCAS}
C {lab_pin.sym} 420 -250 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MU2[3:0] l=160u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=X2[3:0]}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=NBIAS}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
T {bit 2, 4 units} 840 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -250 0 0 {name=MC2[3:0] l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -280 0 0 {name=l21 lab=Y2}
C {lab_pin.sym} 820 -220 0 0 {name=l22 lab=X2[3:0]}
C {lab_pin.sym} 780 -250 0 0 {name=l23 lab=NCAS}
C {lab_pin.sym} 820 -250 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MU3[7:0] l=160u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=X3[7:0]}
C {lab_pin.sym} 1220 30 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=NBIAS}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
T {bit 3, 8 units} 1240 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -250 0 0 {name=MC3[7:0] l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 0 {name=l29 lab=Y3}
C {lab_pin.sym} 1220 -220 0 0 {name=l30 lab=X3[7:0]}
C {lab_pin.sym} 1180 -250 0 0 {name=l31 lab=NCAS}
C {lab_pin.sym} 1220 -250 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MU4[15:0] l=160u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 lab=X4[15:0]}
C {lab_pin.sym} 1620 30 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l35 lab=NBIAS}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=VSS}
T {bit 4, 16 units} 1640 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -250 0 0 {name=MC4[15:0] l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 0 {name=l37 lab=Y4}
C {lab_pin.sym} 1620 -220 0 0 {name=l38 lab=X4[15:0]}
C {lab_pin.sym} 1580 -250 0 0 {name=l39 lab=NCAS}
C {lab_pin.sym} 1620 -250 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MU5[31:0] l=160u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l41 lab=X5[31:0]}
C {lab_pin.sym} 2020 30 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=l43 lab=NBIAS}
C {lab_pin.sym} 2020 0 0 0 {name=l44 lab=VSS}
T {bit 5, 32 units} 2040 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -250 0 0 {name=MC5[31:0] l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -280 0 0 {name=l45 lab=Y5}
C {lab_pin.sym} 2020 -220 0 0 {name=l46 lab=X5[31:0]}
C {lab_pin.sym} 1980 -250 0 0 {name=l47 lab=NCAS}
C {lab_pin.sym} 2020 -250 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MU6[63:0] l=160u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l49 lab=X6[63:0]}
C {lab_pin.sym} 2420 30 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 2380 0 0 0 {name=l51 lab=NBIAS}
C {lab_pin.sym} 2420 0 0 0 {name=l52 lab=VSS}
T {bit 6, 64 units} 2440 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -250 0 0 {name=MC6[63:0] l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -280 0 0 {name=l53 lab=Y6}
C {lab_pin.sym} 2420 -220 0 0 {name=l54 lab=X6[63:0]}
C {lab_pin.sym} 2380 -250 0 0 {name=l55 lab=NCAS}
C {lab_pin.sym} 2420 -250 0 0 {name=l56 lab=VSS}
T {half unit: two units
in series act as W/2L} 2860 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MHB l=160u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l57 lab=XHM}
C {lab_pin.sym} 2820 30 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 2780 0 0 0 {name=l59 lab=NBIAS}
C {lab_pin.sym} 2820 0 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -120 0 0 {name=MHT l=160u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -150 0 0 {name=l61 lab=XH}
C {lab_pin.sym} 2820 -90 0 0 {name=l62 lab=XHM}
C {lab_pin.sym} 2780 -120 0 0 {name=l63 lab=NBIAS}
C {lab_pin.sym} 2820 -120 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -250 0 0 {name=MCH l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -280 0 0 {name=l65 lab=YH}
C {lab_pin.sym} 2820 -220 0 0 {name=l66 lab=XH}
C {lab_pin.sym} 2780 -250 0 0 {name=l67 lab=NCAS}
C {lab_pin.sym} 2820 -250 0 0 {name=l68 lab=VSS}
T {cascode as one unit copy} 2840 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MR[255:0] l=160u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l81 lab=XR[255:0]}
C {lab_pin.sym} 3220 30 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 3180 0 0 0 {name=l83 lab=NBIAS}
C {lab_pin.sym} 3220 0 0 0 {name=l84 lab=VSS}
T {reference rows, unit copies in the same column,
so the LSB is REFD's current over their count} 3240 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -250 0 0 {name=MCR[255:0] l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -280 0 0 {name=l85 lab=REFD}
C {lab_pin.sym} 3220 -220 0 0 {name=l86 lab=XR[255:0]}
C {lab_pin.sym} 3180 -250 0 0 {name=l87 lab=NCAS}
C {lab_pin.sym} 3220 -250 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=MDU[3:0] l=160u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} -280 30 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} -320 0 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} -280 0 0 0 {name=l72 lab=VSS}
T {dummy rows above and below, held off} -260 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -250 0 0 {name=MDS[3:0] l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -280 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} -280 -220 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} -320 -250 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} -280 -250 0 0 {name=l76 lab=VSS}
T {cascode places of the dummy rows} -260 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -500 0 0 {name=MDC[1:0] l=1u w=618.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -530 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} -280 -470 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} -320 -500 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} -280 -500 0 0 {name=l80 lab=VSS}
T {side dummies, one down each side of the array,
as tall as all its rows} -260 -545 0 0 0.2 0.2 {}
