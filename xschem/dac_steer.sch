v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1000 0 0 {name=p1 lab=IIN}
C {iopin.sym} -600 -980 0 0 {name=p2 lab=DUMP}
C {iopin.sym} -600 -960 0 0 {name=p3 lab=Y0}
C {iopin.sym} -600 -940 0 0 {name=p4 lab=Y1}
C {iopin.sym} -600 -920 0 0 {name=p5 lab=Y2}
C {iopin.sym} -600 -900 0 0 {name=p6 lab=Y3}
C {iopin.sym} -600 -880 0 0 {name=p7 lab=Y4}
C {iopin.sym} -600 -860 0 0 {name=p8 lab=Y5}
C {iopin.sym} -600 -840 0 0 {name=p9 lab=Y6}
C {iopin.sym} -600 -820 0 0 {name=p10 lab=YH}
C {ipin.sym} -600 -800 0 0 {name=p11 lab=B0}
C {ipin.sym} -600 -780 0 0 {name=p12 lab=B1}
C {ipin.sym} -600 -760 0 0 {name=p13 lab=B2}
C {ipin.sym} -600 -740 0 0 {name=p14 lab=B3}
C {ipin.sym} -600 -720 0 0 {name=p15 lab=B4}
C {ipin.sym} -600 -700 0 0 {name=p16 lab=B5}
C {ipin.sym} -600 -680 0 0 {name=p17 lab=B6}
C {ipin.sym} -600 -660 0 0 {name=p18 lab=DONE}
C {iopin.sym} -600 -640 0 0 {name=p19 lab=VDD}
C {iopin.sym} -600 -620 0 0 {name=p20 lab=VSS}
T {steering pairs, bit and DONE inverters} -600 -1100 0 0 0.2 0.2 {}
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
