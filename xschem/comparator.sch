v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=CLK}
C {opin.sym} -400 -240 0 0 {name=p4 lab=OUT}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
T {CLOCK INVERTER} -420 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 0 0 0 {name=MCKP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -360 30 0 0 {name=l7 lab=CLKB}
C {lab_pin.sym} -360 -30 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} -400 0 0 0 {name=l9 lab=CLK}
C {lab_pin.sym} -360 0 0 0 {name=l10 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 120 0 0 {name=MCKN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -360 90 0 0 {name=l11 lab=CLKB}
C {lab_pin.sym} -360 150 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} -400 120 0 0 {name=l13 lab=CLK}
C {lab_pin.sym} -360 120 0 0 {name=l14 lab=VSS}
T {wide, because CLKB also drives the 32 um2 of kick dummies} -420 180 0 0 0.2 0.2 {}
T {INPUT ISOLATION} -420 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -380 -600 0 0 {name=RIP w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -380 -630 0 0 {name=l15 lab=INP}
C {lab_pin.sym} -380 -570 0 0 {name=l16 lab=GATEP}
C {sg13g2_pr/cap_cmim.sym} -260 -600 0 0 {name=CIP model=cap_cmim w=25.8e-6 l=25.8e-6 spiceprefix=X m=1}
C {lab_pin.sym} -260 -630 0 0 {name=l17 lab=GATEP}
C {lab_pin.sym} -260 -570 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/rhigh.sym} -140 -600 0 0 {name=RIN w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -140 -630 0 0 {name=l19 lab=INN}
C {lab_pin.sym} -140 -570 0 0 {name=l20 lab=GATEN}
C {sg13g2_pr/cap_cmim.sym} -20 -600 0 0 {name=CIN model=cap_cmim w=25.8e-6 l=25.8e-6 spiceprefix=X m=1}
C {lab_pin.sym} -20 -630 0 0 {name=l21 lab=GATEN}
C {lab_pin.sym} -20 -570 0 0 {name=l22 lab=VSS}
T {100 kohm and 1 pF, 100 ns. The pair's gate charge lands on these matched capacitors, so VOUT and VCMF, whose loads differ, see it only after the decision.} -420 -520 0 0 0.2 0.2 {}
T {STRONGARM} 0 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MT l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -270 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 120 -330 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 80 -300 0 0 {name=l25 lab=CLKB}
C {lab_pin.sym} 120 -300 0 0 {name=l26 lab=VDD}
T {weak tail keeps the pair near weak inversion, for gain ahead of the latch} 140 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=M1 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 0 {name=l27 lab=XN}
C {lab_pin.sym} 20 -210 0 0 {name=l28 lab=TAIL}
C {lab_pin.sym} -20 -180 0 0 {name=l29 lab=GATEP}
C {lab_pin.sym} 20 -180 0 0 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -180 0 0 {name=M2 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 0 {name=l31 lab=XP}
C {lab_pin.sym} 220 -210 0 0 {name=l32 lab=TAIL}
C {lab_pin.sym} 180 -180 0 0 {name=l33 lab=GATEN}
C {lab_pin.sym} 220 -180 0 0 {name=l34 lab=VDD}
T {input pair, 16 um2 for 0.8 mV sigma} 240 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l35 lab=OUTN}
C {lab_pin.sym} 20 -90 0 0 {name=l36 lab=XN}
C {lab_pin.sym} -20 -60 0 0 {name=l37 lab=OUTP}
C {lab_pin.sym} 20 -60 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l39 lab=OUTP}
C {lab_pin.sym} 220 -90 0 0 {name=l40 lab=XP}
C {lab_pin.sym} 180 -60 0 0 {name=l41 lab=OUTN}
C {lab_pin.sym} 220 -60 0 0 {name=l42 lab=VDD}
T {4 um2, referred to the input at a third} 240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 0 {name=l43 lab=OUTN}
C {lab_pin.sym} 20 110 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} -20 80 0 0 {name=l45 lab=OUTP}
C {lab_pin.sym} 20 80 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 50 0 0 {name=l47 lab=OUTP}
C {lab_pin.sym} 220 110 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 180 80 0 0 {name=l49 lab=OUTN}
C {lab_pin.sym} 220 80 0 0 {name=l50 lab=VSS}
T {8 um2, referred to the input at an eighth} 240 70 0 0 0.2 0.2 {}
T {RESET LOW WHILE CLK IS LOW} 500 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=MR1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l51 lab=XN}
C {lab_pin.sym} 520 -270 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 480 -300 0 0 {name=l53 lab=CLKB}
C {lab_pin.sym} 520 -300 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -300 0 0 {name=MR2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -330 0 0 {name=l55 lab=XP}
C {lab_pin.sym} 640 -270 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 600 -300 0 0 {name=l57 lab=CLKB}
C {lab_pin.sym} 640 -300 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -180 0 0 {name=MR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -210 0 0 {name=l59 lab=OUTN}
C {lab_pin.sym} 520 -150 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 480 -180 0 0 {name=l61 lab=CLKB}
C {lab_pin.sym} 520 -180 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -180 0 0 {name=MR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -210 0 0 {name=l63 lab=OUTP}
C {lab_pin.sym} 640 -150 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 600 -180 0 0 {name=l65 lab=CLKB}
C {lab_pin.sym} 640 -180 0 0 {name=l66 lab=VSS}
T {P-node resets long for matching, output resets minimum} 480 -120 0 0 0.2 0.2 {}
T {KICK DUMMIES} 500 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 60 0 0 {name=MK1 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 90 0 0 {name=l67 lab=CLKB}
C {lab_pin.sym} 520 30 0 0 {name=l68 lab=CLKB}
C {lab_pin.sym} 480 60 0 0 {name=l69 lab=GATEP}
C {lab_pin.sym} 520 60 0 0 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 60 0 0 {name=MK2 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 90 0 0 {name=l71 lab=CLKB}
C {lab_pin.sym} 640 30 0 0 {name=l72 lab=CLKB}
C {lab_pin.sym} 600 60 0 0 {name=l73 lab=GATEN}
C {lab_pin.sym} 640 60 0 0 {name=l74 lab=VDD}
T {Same W and L as the pair, so their charge tracks it over the corners. Their channel vanishes as the pair's forms, so little net charge reaches the inputs.} 480 120 0 0 0.2 0.2 {}
T {ISOLATION BUFFERS} 900 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -560 0 0 {name=MIP1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -530 0 0 {name=l91 lab=RB}
C {lab_pin.sym} 920 -590 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 880 -560 0 0 {name=l93 lab=OUTN}
C {lab_pin.sym} 920 -560 0 0 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -480 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -510 0 0 {name=l95 lab=RB}
C {lab_pin.sym} 920 -450 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 880 -480 0 0 {name=l97 lab=OUTN}
C {lab_pin.sym} 920 -480 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -560 0 0 {name=MIP2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -530 0 0 {name=l99 lab=R}
C {lab_pin.sym} 1040 -590 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 1000 -560 0 0 {name=l101 lab=RB}
C {lab_pin.sym} 1040 -560 0 0 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -480 0 0 {name=MIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -510 0 0 {name=l103 lab=R}
C {lab_pin.sym} 1040 -450 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 1000 -480 0 0 {name=l105 lab=RB}
C {lab_pin.sym} 1040 -480 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -560 0 0 {name=MIP3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 0 {name=l107 lab=SB}
C {lab_pin.sym} 1220 -590 0 0 {name=l108 lab=VDD}
C {lab_pin.sym} 1180 -560 0 0 {name=l109 lab=OUTP}
C {lab_pin.sym} 1220 -560 0 0 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -480 0 0 {name=MIN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -510 0 0 {name=l111 lab=SB}
C {lab_pin.sym} 1220 -450 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 1180 -480 0 0 {name=l113 lab=OUTP}
C {lab_pin.sym} 1220 -480 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -560 0 0 {name=MIP4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -530 0 0 {name=l115 lab=S}
C {lab_pin.sym} 1340 -590 0 0 {name=l116 lab=VDD}
C {lab_pin.sym} 1300 -560 0 0 {name=l117 lab=SB}
C {lab_pin.sym} 1340 -560 0 0 {name=l118 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -480 0 0 {name=MIN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -510 0 0 {name=l119 lab=S}
C {lab_pin.sym} 1340 -450 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 1300 -480 0 0 {name=l121 lab=SB}
C {lab_pin.sym} 1340 -480 0 0 {name=l122 lab=VSS}
T {The latch's gate load depends on its state, which gave 0.3 mV of memory, so OUTN and OUTP drive minimum inverters that always start from the same state.} 900 -420 0 0 0.2 0.2 {}
T {NOR SR LATCH} 900 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MQP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -270 0 0 {name=l123 lab=QM}
C {lab_pin.sym} 920 -330 0 0 {name=l124 lab=VDD}
C {lab_pin.sym} 880 -300 0 0 {name=l125 lab=R}
C {lab_pin.sym} 920 -300 0 0 {name=l126 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MQP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -170 0 0 {name=l127 lab=Q}
C {lab_pin.sym} 920 -230 0 0 {name=l128 lab=QM}
C {lab_pin.sym} 880 -200 0 0 {name=l129 lab=QB}
C {lab_pin.sym} 920 -200 0 0 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -80 0 0 {name=MQN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -110 0 0 {name=l131 lab=Q}
C {lab_pin.sym} 920 -50 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 880 -80 0 0 {name=l133 lab=R}
C {lab_pin.sym} 920 -80 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -80 0 0 {name=MQN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -110 0 0 {name=l135 lab=Q}
C {lab_pin.sym} 1040 -50 0 0 {name=l136 lab=VSS}
C {lab_pin.sym} 1000 -80 0 0 {name=l137 lab=QB}
C {lab_pin.sym} 1040 -80 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MBP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 0 {name=l139 lab=QBM}
C {lab_pin.sym} 1220 -330 0 0 {name=l140 lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l141 lab=S}
C {lab_pin.sym} 1220 -300 0 0 {name=l142 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MBP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 0 {name=l143 lab=QB}
C {lab_pin.sym} 1220 -230 0 0 {name=l144 lab=QBM}
C {lab_pin.sym} 1180 -200 0 0 {name=l145 lab=Q}
C {lab_pin.sym} 1220 -200 0 0 {name=l146 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -80 0 0 {name=MBN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 0 {name=l147 lab=QB}
C {lab_pin.sym} 1220 -50 0 0 {name=l148 lab=VSS}
C {lab_pin.sym} 1180 -80 0 0 {name=l149 lab=S}
C {lab_pin.sym} 1220 -80 0 0 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -80 0 0 {name=MBN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -110 0 0 {name=l151 lab=QB}
C {lab_pin.sym} 1340 -50 0 0 {name=l152 lab=VSS}
C {lab_pin.sym} 1300 -80 0 0 {name=l153 lab=Q}
C {lab_pin.sym} 1340 -80 0 0 {name=l154 lab=VSS}
T {minimum, hold state is S = R = 0} 900 -20 0 0 0.2 0.2 {}
T {OUTPUT BUFFER} 1500 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 0 {name=l155 lab=OUT}
C {lab_pin.sym} 1520 -330 0 0 {name=l156 lab=VDD}
C {lab_pin.sym} 1480 -300 0 0 {name=l157 lab=QB}
C {lab_pin.sym} 1520 -300 0 0 {name=l158 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -180 0 0 {name=MON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -210 0 0 {name=l159 lab=OUT}
C {lab_pin.sym} 1520 -150 0 0 {name=l160 lab=VSS}
C {lab_pin.sym} 1480 -180 0 0 {name=l161 lab=QB}
C {lab_pin.sym} 1520 -180 0 0 {name=l162 lab=VSS}
T {drives the search logic's flop} 1540 -120 0 0 0.2 0.2 {}
