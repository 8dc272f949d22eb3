v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=INN}
C {opin.sym} -600 -360 0 0 {name=p3 lab=OUT}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=VSS}
T {BIAS FROM IBIAS} -400 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -200 0 0 {name=MPB l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -170 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} -380 -230 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -420 -200 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} -380 -200 0 0 {name=l4 lab=VDD}
T {IBIAS diode at 2 uA, long for mirror accuracy} -340 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=MPN l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 30 0 0 {name=l5 lab=VBN}
C {lab_pin.sym} -380 -30 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} -420 0 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} -380 0 0 0 {name=l8 lab=VDD}
T {copy of MPB} -340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=MNB l=4u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 170 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} -380 230 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -420 200 0 0 {name=l11 lab=VBN}
C {lab_pin.sym} -380 200 0 0 {name=l12 lab=VSS}
T {one sink finger at 2 uA, sets VBN} -340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 400 0 0 {name=MPC l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 430 0 0 {name=l13 lab=VBNC}
C {lab_pin.sym} -380 370 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} -420 400 0 0 {name=l15 lab=IBIAS}
C {lab_pin.sym} -380 400 0 0 {name=l16 lab=VDD}
T {copy of MPB} -340 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 600 0 0 {name=RN w=0.5e-6 l=115e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 570 0 0 {name=l17 lab=VBNC}
C {lab_pin.sym} -400 630 0 0 {name=l18 lab=NCD}
T {RN at 2 uA puts the sinks near 0.13 V drain} -360 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 800 0 0 {name=MNC l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 770 0 0 {name=l19 lab=NCD}
C {lab_pin.sym} -380 830 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} -420 800 0 0 {name=l21 lab=NCD}
C {lab_pin.sym} -380 800 0 0 {name=l22 lab=VSS}
T {half a cascode at half its current} -340 780 0 0 0.2 0.2 {}
T {INPUT PAIR AND TAIL} 0 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPT l=2u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 20 -230 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l25 lab=IBIAS}
C {lab_pin.sym} 20 -200 0 0 {name=l26 lab=VDD}
T {twelve MPB fingers, 24 uA} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l27 lab=FOLDL}
C {lab_pin.sym} 20 -30 0 0 {name=l28 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l29 lab=INP}
C {lab_pin.sym} 20 0 0 0 {name=l30 lab=TAIL}
T {64 um2 for 0.3 mV offset sigma, weak inversion for gm} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l31 lab=FOLDR}
C {lab_pin.sym} 320 -30 0 0 {name=l32 lab=TAIL}
C {lab_pin.sym} 280 0 0 0 {name=l33 lab=INN}
C {lab_pin.sym} 320 0 0 0 {name=l34 lab=TAIL}
T {matched to M1} 360 -20 0 0 0.2 0.2 {}
T {CASCODE MIRROR AND FOLDING} 700 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=M5 l=1.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -370 0 0 {name=l35 lab=PSL}
C {lab_pin.sym} 720 -430 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 680 -400 0 0 {name=l37 lab=MIRA}
C {lab_pin.sym} 720 -400 0 0 {name=l38 lab=VDD}
T {short, so the mirror pole stays clear of the GBW} 760 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -250 0 0 {name=M7 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -220 0 0 {name=l39 lab=MIRA}
C {lab_pin.sym} 720 -280 0 0 {name=l40 lab=PSL}
C {lab_pin.sym} 680 -250 0 0 {name=l41 lab=MIRB}
C {lab_pin.sym} 720 -250 0 0 {name=l42 lab=VDD}
T {wide cascode, low saturation voltage} 760 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -130 0 0 {name=RP w=0.5e-6 l=90e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -160 0 0 {name=l43 lab=MIRA}
C {lab_pin.sym} 720 -100 0 0 {name=l44 lab=MIRB}
T {RP at 4 uA holds M5 and M6 in saturation} 760 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 50 0 0 {name=M9 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 20 0 0 {name=l45 lab=MIRB}
C {lab_pin.sym} 720 80 0 0 {name=l46 lab=FOLDL}
C {lab_pin.sym} 680 50 0 0 {name=l47 lab=VBNC}
C {lab_pin.sym} 720 50 0 0 {name=l48 lab=VSS}
T {wide and 2 um long, low saturation voltage and DIBL} 760 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 250 0 0 {name=M11 l=4u w=72u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 0 {name=l49 lab=FOLDL}
C {lab_pin.sym} 720 280 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 680 250 0 0 {name=l51 lab=VBN}
C {lab_pin.sym} 720 250 0 0 {name=l52 lab=VSS}
T {eight MNB fingers, 16 uA, 288 um2 for offset} 760 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=M6 l=1.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -370 0 0 {name=l53 lab=PSR}
C {lab_pin.sym} 1120 -430 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1080 -400 0 0 {name=l55 lab=MIRA}
C {lab_pin.sym} 1120 -400 0 0 {name=l56 lab=VDD}
T {matched to M5} 1160 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -250 0 0 {name=M8 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -220 0 0 {name=l57 lab=OUT}
C {lab_pin.sym} 1120 -280 0 0 {name=l58 lab=PSR}
C {lab_pin.sym} 1080 -250 0 0 {name=l59 lab=MIRB}
C {lab_pin.sym} 1120 -250 0 0 {name=l60 lab=VDD}
T {matched to M7} 1160 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 50 0 0 {name=M10 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 20 0 0 {name=l61 lab=OUT}
C {lab_pin.sym} 1120 80 0 0 {name=l62 lab=FOLDR}
C {lab_pin.sym} 1080 50 0 0 {name=l63 lab=VBNC}
C {lab_pin.sym} 1120 50 0 0 {name=l64 lab=VSS}
T {matched to M9} 1160 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 250 0 0 {name=M12 l=4u w=72u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 220 0 0 {name=l65 lab=FOLDR}
C {lab_pin.sym} 1120 280 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1080 250 0 0 {name=l67 lab=VBN}
C {lab_pin.sym} 1120 250 0 0 {name=l68 lab=VSS}
T {matched to M11} 1160 230 0 0 0.2 0.2 {}
