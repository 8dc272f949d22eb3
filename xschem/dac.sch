v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=IIN}
C {iopin.sym} -600 -780 0 0 {name=p2 lab=DUMP}
C {ipin.sym} -600 -760 0 0 {name=p3 lab=NBIAS}
C {ipin.sym} -600 -740 0 0 {name=p4 lab=NCAS}
C {ipin.sym} -600 -720 0 0 {name=p5 lab=B0}
C {ipin.sym} -600 -700 0 0 {name=p6 lab=B1}
C {ipin.sym} -600 -680 0 0 {name=p7 lab=B2}
C {ipin.sym} -600 -660 0 0 {name=p8 lab=B3}
C {ipin.sym} -600 -640 0 0 {name=p9 lab=B4}
C {ipin.sym} -600 -620 0 0 {name=p10 lab=B5}
C {ipin.sym} -600 -600 0 0 {name=p11 lab=B6}
C {ipin.sym} -600 -580 0 0 {name=p12 lab=DONE}
C {iopin.sym} -600 -560 0 0 {name=p13 lab=VDD}
C {iopin.sym} -600 -540 0 0 {name=p14 lab=VSS}
T {unit sinks, one instance per unit} -600 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MU0 l=160u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l15 lab=X0}
C {lab_pin.sym} 20 30 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l17 lab=NBIAS}
C {lab_pin.sym} 20 0 0 0 {name=l18 lab=VSS}
T {unit, W*L = 80 um2 for about 1% matching
weak to moderate inversion at 0.75 nA
narrow and long to keep NBIAS above 0.08 V} 40 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MC0 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l19 lab=Y0}
C {lab_pin.sym} 20 -220 0 0 {name=l20 lab=X0}
C {lab_pin.sym} -20 -250 0 0 {name=l21 lab=NCAS}
C {lab_pin.sym} 20 -250 0 0 {name=l22 lab=VSS}
T {cascode, one copy per unit
holds the unit drains near 0.18 V} 40 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -500 0 0 {name=MSI0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -530 0 0 {name=l23 lab=IIN}
C {lab_pin.sym} -40 -470 0 0 {name=l24 lab=Y0}
C {lab_pin.sym} -80 -500 0 0 {name=l25 lab=B0}
C {lab_pin.sym} -40 -500 0 0 {name=l26 lab=VSS}
T {steer to IIN
small, little charge
injection} -20 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -500 0 0 {name=MSD0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -530 0 0 {name=l27 lab=DUMP}
C {lab_pin.sym} 160 -470 0 0 {name=l28 lab=Y0}
C {lab_pin.sym} 120 -500 0 0 {name=l29 lab=BN0}
C {lab_pin.sym} 160 -500 0 0 {name=l30 lab=VSS}
T {steer to DUMP
same size} 180 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -750 0 0 {name=MIP0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -720 0 0 {name=l31 lab=BN0}
C {lab_pin.sym} 20 -780 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} -20 -750 0 0 {name=l33 lab=B0}
C {lab_pin.sym} 20 -750 0 0 {name=l34 lab=VDD}
T {bit inverter
long L for low leakage} 40 -795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -650 0 0 {name=MIN0 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -680 0 0 {name=l35 lab=BN0}
C {lab_pin.sym} 20 -620 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} -20 -650 0 0 {name=l37 lab=B0}
C {lab_pin.sym} 20 -650 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MU1[1:0] l=160u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l39 lab=X1}
C {lab_pin.sym} 420 30 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l41 lab=NBIAS}
C {lab_pin.sym} 420 0 0 0 {name=l42 lab=VSS}
T {bit 1, 2 units} 440 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -250 0 0 {name=MC1 l=10u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l43 lab=Y1}
C {lab_pin.sym} 420 -220 0 0 {name=l44 lab=X1}
C {lab_pin.sym} 380 -250 0 0 {name=l45 lab=NCAS}
C {lab_pin.sym} 420 -250 0 0 {name=l46 lab=VSS}
T {2 copies} 440 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -500 0 0 {name=MSI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -530 0 0 {name=l47 lab=IIN}
C {lab_pin.sym} 360 -470 0 0 {name=l48 lab=Y1}
C {lab_pin.sym} 320 -500 0 0 {name=l49 lab=B1}
C {lab_pin.sym} 360 -500 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -500 0 0 {name=MSD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -530 0 0 {name=l51 lab=DUMP}
C {lab_pin.sym} 560 -470 0 0 {name=l52 lab=Y1}
C {lab_pin.sym} 520 -500 0 0 {name=l53 lab=BN1}
C {lab_pin.sym} 560 -500 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -750 0 0 {name=MIP1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -720 0 0 {name=l55 lab=BN1}
C {lab_pin.sym} 420 -780 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 380 -750 0 0 {name=l57 lab=B1}
C {lab_pin.sym} 420 -750 0 0 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -650 0 0 {name=MIN1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -680 0 0 {name=l59 lab=BN1}
C {lab_pin.sym} 420 -620 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 380 -650 0 0 {name=l61 lab=B1}
C {lab_pin.sym} 420 -650 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MU2[3:0] l=160u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l63 lab=X2}
C {lab_pin.sym} 820 30 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l65 lab=NBIAS}
C {lab_pin.sym} 820 0 0 0 {name=l66 lab=VSS}
T {bit 2, 4 units} 840 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -250 0 0 {name=MC2 l=10u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -280 0 0 {name=l67 lab=Y2}
C {lab_pin.sym} 820 -220 0 0 {name=l68 lab=X2}
C {lab_pin.sym} 780 -250 0 0 {name=l69 lab=NCAS}
C {lab_pin.sym} 820 -250 0 0 {name=l70 lab=VSS}
T {4 copies} 840 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -500 0 0 {name=MSI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -530 0 0 {name=l71 lab=IIN}
C {lab_pin.sym} 760 -470 0 0 {name=l72 lab=Y2}
C {lab_pin.sym} 720 -500 0 0 {name=l73 lab=B2}
C {lab_pin.sym} 760 -500 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -500 0 0 {name=MSD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -530 0 0 {name=l75 lab=DUMP}
C {lab_pin.sym} 960 -470 0 0 {name=l76 lab=Y2}
C {lab_pin.sym} 920 -500 0 0 {name=l77 lab=BN2}
C {lab_pin.sym} 960 -500 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -750 0 0 {name=MIP2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -720 0 0 {name=l79 lab=BN2}
C {lab_pin.sym} 820 -780 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} 780 -750 0 0 {name=l81 lab=B2}
C {lab_pin.sym} 820 -750 0 0 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -650 0 0 {name=MIN2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -680 0 0 {name=l83 lab=BN2}
C {lab_pin.sym} 820 -620 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 780 -650 0 0 {name=l85 lab=B2}
C {lab_pin.sym} 820 -650 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MU3[7:0] l=160u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l87 lab=X3}
C {lab_pin.sym} 1220 30 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l89 lab=NBIAS}
C {lab_pin.sym} 1220 0 0 0 {name=l90 lab=VSS}
T {bit 3, 8 units} 1240 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -250 0 0 {name=MC3 l=10u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 0 {name=l91 lab=Y3}
C {lab_pin.sym} 1220 -220 0 0 {name=l92 lab=X3}
C {lab_pin.sym} 1180 -250 0 0 {name=l93 lab=NCAS}
C {lab_pin.sym} 1220 -250 0 0 {name=l94 lab=VSS}
T {8 copies} 1240 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -500 0 0 {name=MSI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -530 0 0 {name=l95 lab=IIN}
C {lab_pin.sym} 1160 -470 0 0 {name=l96 lab=Y3}
C {lab_pin.sym} 1120 -500 0 0 {name=l97 lab=B3}
C {lab_pin.sym} 1160 -500 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -500 0 0 {name=MSD3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -530 0 0 {name=l99 lab=DUMP}
C {lab_pin.sym} 1360 -470 0 0 {name=l100 lab=Y3}
C {lab_pin.sym} 1320 -500 0 0 {name=l101 lab=BN3}
C {lab_pin.sym} 1360 -500 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -750 0 0 {name=MIP3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -720 0 0 {name=l103 lab=BN3}
C {lab_pin.sym} 1220 -780 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 1180 -750 0 0 {name=l105 lab=B3}
C {lab_pin.sym} 1220 -750 0 0 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -650 0 0 {name=MIN3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -680 0 0 {name=l107 lab=BN3}
C {lab_pin.sym} 1220 -620 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 1180 -650 0 0 {name=l109 lab=B3}
C {lab_pin.sym} 1220 -650 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MU4[15:0] l=160u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l111 lab=X4}
C {lab_pin.sym} 1620 30 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l113 lab=NBIAS}
C {lab_pin.sym} 1620 0 0 0 {name=l114 lab=VSS}
T {bit 4, 16 units} 1640 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -250 0 0 {name=MC4 l=10u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 0 {name=l115 lab=Y4}
C {lab_pin.sym} 1620 -220 0 0 {name=l116 lab=X4}
C {lab_pin.sym} 1580 -250 0 0 {name=l117 lab=NCAS}
C {lab_pin.sym} 1620 -250 0 0 {name=l118 lab=VSS}
T {16 copies} 1640 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -500 0 0 {name=MSI4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -530 0 0 {name=l119 lab=IIN}
C {lab_pin.sym} 1560 -470 0 0 {name=l120 lab=Y4}
C {lab_pin.sym} 1520 -500 0 0 {name=l121 lab=B4}
C {lab_pin.sym} 1560 -500 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -500 0 0 {name=MSD4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -530 0 0 {name=l123 lab=DUMP}
C {lab_pin.sym} 1760 -470 0 0 {name=l124 lab=Y4}
C {lab_pin.sym} 1720 -500 0 0 {name=l125 lab=BN4}
C {lab_pin.sym} 1760 -500 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -750 0 0 {name=MIP4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -720 0 0 {name=l127 lab=BN4}
C {lab_pin.sym} 1620 -780 0 0 {name=l128 lab=VDD}
C {lab_pin.sym} 1580 -750 0 0 {name=l129 lab=B4}
C {lab_pin.sym} 1620 -750 0 0 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -650 0 0 {name=MIN4 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -680 0 0 {name=l131 lab=BN4}
C {lab_pin.sym} 1620 -620 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 1580 -650 0 0 {name=l133 lab=B4}
C {lab_pin.sym} 1620 -650 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MU5[31:0] l=160u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l135 lab=X5}
C {lab_pin.sym} 2020 30 0 0 {name=l136 lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=l137 lab=NBIAS}
C {lab_pin.sym} 2020 0 0 0 {name=l138 lab=VSS}
T {bit 5, 32 units} 2040 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -250 0 0 {name=MC5 l=10u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -280 0 0 {name=l139 lab=Y5}
C {lab_pin.sym} 2020 -220 0 0 {name=l140 lab=X5}
C {lab_pin.sym} 1980 -250 0 0 {name=l141 lab=NCAS}
C {lab_pin.sym} 2020 -250 0 0 {name=l142 lab=VSS}
T {32 copies} 2040 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -500 0 0 {name=MSI5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 -530 0 0 {name=l143 lab=IIN}
C {lab_pin.sym} 1960 -470 0 0 {name=l144 lab=Y5}
C {lab_pin.sym} 1920 -500 0 0 {name=l145 lab=B5}
C {lab_pin.sym} 1960 -500 0 0 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 -500 0 0 {name=MSD5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 -530 0 0 {name=l147 lab=DUMP}
C {lab_pin.sym} 2160 -470 0 0 {name=l148 lab=Y5}
C {lab_pin.sym} 2120 -500 0 0 {name=l149 lab=BN5}
C {lab_pin.sym} 2160 -500 0 0 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -750 0 0 {name=MIP5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -720 0 0 {name=l151 lab=BN5}
C {lab_pin.sym} 2020 -780 0 0 {name=l152 lab=VDD}
C {lab_pin.sym} 1980 -750 0 0 {name=l153 lab=B5}
C {lab_pin.sym} 2020 -750 0 0 {name=l154 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -650 0 0 {name=MIN5 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -680 0 0 {name=l155 lab=BN5}
C {lab_pin.sym} 2020 -620 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} 1980 -650 0 0 {name=l157 lab=B5}
C {lab_pin.sym} 2020 -650 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MU6[63:0] l=160u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l159 lab=X6}
C {lab_pin.sym} 2420 30 0 0 {name=l160 lab=VSS}
C {lab_pin.sym} 2380 0 0 0 {name=l161 lab=NBIAS}
C {lab_pin.sym} 2420 0 0 0 {name=l162 lab=VSS}
T {bit 6, 64 units} 2440 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -250 0 0 {name=MC6 l=10u w=0.5u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -280 0 0 {name=l163 lab=Y6}
C {lab_pin.sym} 2420 -220 0 0 {name=l164 lab=X6}
C {lab_pin.sym} 2380 -250 0 0 {name=l165 lab=NCAS}
C {lab_pin.sym} 2420 -250 0 0 {name=l166 lab=VSS}
T {64 copies} 2440 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 -500 0 0 {name=MSI6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 -530 0 0 {name=l167 lab=IIN}
C {lab_pin.sym} 2360 -470 0 0 {name=l168 lab=Y6}
C {lab_pin.sym} 2320 -500 0 0 {name=l169 lab=B6}
C {lab_pin.sym} 2360 -500 0 0 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 -500 0 0 {name=MSD6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 -530 0 0 {name=l171 lab=DUMP}
C {lab_pin.sym} 2560 -470 0 0 {name=l172 lab=Y6}
C {lab_pin.sym} 2520 -500 0 0 {name=l173 lab=BN6}
C {lab_pin.sym} 2560 -500 0 0 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -750 0 0 {name=MIP6 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -720 0 0 {name=l175 lab=BN6}
C {lab_pin.sym} 2420 -780 0 0 {name=l176 lab=VDD}
C {lab_pin.sym} 2380 -750 0 0 {name=l177 lab=B6}
C {lab_pin.sym} 2420 -750 0 0 {name=l178 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -650 0 0 {name=MIN6 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -680 0 0 {name=l179 lab=BN6}
C {lab_pin.sym} 2420 -620 0 0 {name=l180 lab=VSS}
C {lab_pin.sym} 2380 -650 0 0 {name=l181 lab=B6}
C {lab_pin.sym} 2420 -650 0 0 {name=l182 lab=VSS}
T {half unit: two units
in series act as W/2L} 2860 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MHB l=160u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l183 lab=XHM}
C {lab_pin.sym} 2820 30 0 0 {name=l184 lab=VSS}
C {lab_pin.sym} 2780 0 0 0 {name=l185 lab=NBIAS}
C {lab_pin.sym} 2820 0 0 0 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -120 0 0 {name=MHT l=160u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -150 0 0 {name=l187 lab=XH}
C {lab_pin.sym} 2820 -90 0 0 {name=l188 lab=XHM}
C {lab_pin.sym} 2780 -120 0 0 {name=l189 lab=NBIAS}
C {lab_pin.sym} 2820 -120 0 0 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -250 0 0 {name=MCH l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -280 0 0 {name=l191 lab=YH}
C {lab_pin.sym} 2820 -220 0 0 {name=l192 lab=XH}
C {lab_pin.sym} 2780 -250 0 0 {name=l193 lab=NCAS}
C {lab_pin.sym} 2820 -250 0 0 {name=l194 lab=VSS}
T {cascode as one unit copy} 2840 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 -500 0 0 {name=MSIH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 -530 0 0 {name=l195 lab=IIN}
C {lab_pin.sym} 2760 -470 0 0 {name=l196 lab=YH}
C {lab_pin.sym} 2720 -500 0 0 {name=l197 lab=DONEN}
C {lab_pin.sym} 2760 -500 0 0 {name=l198 lab=VSS}
T {to IIN while
DONE is low} 2780 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 -500 0 0 {name=MSDH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 -530 0 0 {name=l199 lab=DUMP}
C {lab_pin.sym} 2960 -470 0 0 {name=l200 lab=YH}
C {lab_pin.sym} 2920 -500 0 0 {name=l201 lab=DONE}
C {lab_pin.sym} 2960 -500 0 0 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -750 0 0 {name=MIPH l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -720 0 0 {name=l203 lab=DONEN}
C {lab_pin.sym} 2820 -780 0 0 {name=l204 lab=VDD}
C {lab_pin.sym} 2780 -750 0 0 {name=l205 lab=DONE}
C {lab_pin.sym} 2820 -750 0 0 {name=l206 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -650 0 0 {name=MINH l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -680 0 0 {name=l207 lab=DONEN}
C {lab_pin.sym} 2820 -620 0 0 {name=l208 lab=VSS}
C {lab_pin.sym} 2780 -650 0 0 {name=l209 lab=DONE}
C {lab_pin.sym} 2820 -650 0 0 {name=l210 lab=VSS}
T {DONE inverter
as the bit inverters} 2840 -695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=MDL[1:0] l=160u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} -280 30 0 0 {name=l212 lab=VSS}
C {lab_pin.sym} -320 0 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} -280 0 0 0 {name=l214 lab=VSS}
T {edge dummies, held off} -260 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MDR[1:0] l=160u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 3220 30 0 0 {name=l216 lab=VSS}
C {lab_pin.sym} 3180 0 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} 3220 0 0 0 {name=l218 lab=VSS}
T {edge dummies, held off} 3240 -45 0 0 0.2 0.2 {}
T {estimated wire loads} 3400 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3400 -150 0 0 {name=CW1 model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 3400 -180 0 0 {name=l219 lab=NBIAS}
C {lab_pin.sym} 3400 -120 0 0 {name=l220 lab=VSS}
T {gate line across the array} 3420 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 -150 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3500 -180 0 0 {name=l221 lab=NCAS}
C {lab_pin.sym} 3500 -120 0 0 {name=l222 lab=VSS}
T {cascode line} 3520 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 -150 0 0 {name=CW3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3600 -180 0 0 {name=l223 lab=X6}
C {lab_pin.sym} 3600 -120 0 0 {name=l224 lab=VSS}
T {MSB drain bus} 3620 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3700 -150 0 0 {name=CW4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 3700 -180 0 0 {name=l225 lab=IIN}
C {lab_pin.sym} 3700 -120 0 0 {name=l226 lab=VSS}
T {output bus} 3720 -195 0 0 0.2 0.2 {}
