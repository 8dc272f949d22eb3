v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -600 -800 0 0 {name=p1 lab=IOTA}
C {opin.sym} -600 -780 0 0 {name=p2 lab=NBIAS}
C {opin.sym} -600 -760 0 0 {name=p3 lab=NCAS}
C {iopin.sym} -600 -740 0 0 {name=p4 lab=VDD}
C {iopin.sym} -600 -720 0 0 {name=p5 lab=VSS}
T {beta multiplier} -100 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=4u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l6 lab=NG}
C {lab_pin.sym} 20 -330 0 0 {name=l7 lab=PS1}
C {lab_pin.sym} -20 -300 0 0 {name=l8 lab=PG}
C {lab_pin.sym} 20 -300 0 0 {name=l9 lab=VDD}
T {mirror, long L against VDD
four units of 4/4 on rhigh, matched to MP2} 40 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 20 -400 0 0 {name=RD1 w=0.5u l=147u model=rhigh body=VDD spiceprefix=X b=0 m=4}
C {lab_pin.sym} 20 -430 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 20 -370 0 0 {name=l65 lab=PS1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP2 l=4u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 0 {name=l10 lab=PG}
C {lab_pin.sym} 220 -330 0 0 {name=l11 lab=PS2}
C {lab_pin.sym} 180 -300 0 0 {name=l12 lab=PG}
C {lab_pin.sym} 220 -300 0 0 {name=l13 lab=VDD}
T {matched to MP1
about 0.25 V on its rhigh at 0.6 uA a unit, so its own
flicker and thermal noise reach NBIAS divided by 1 + gm R} 240 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 220 -400 0 0 {name=RD2 w=0.5u l=147u model=rhigh body=VDD spiceprefix=X b=0 m=4}
C {lab_pin.sym} 220 -430 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 220 -370 0 0 {name=l67 lab=PS2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=2u w=10u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l14 lab=NG}
C {lab_pin.sym} 20 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l16 lab=NG}
C {lab_pin.sym} 20 0 0 0 {name=l17 lab=VSS}
T {core, near weak inversion at 2.6 uA
four times the first cut to halve its noise at NBIAS} 40 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2 l=2u w=10u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l18 lab=PG}
C {lab_pin.sym} 220 30 0 0 {name=l19 lab=NR0}
C {lab_pin.sym} 180 0 0 0 {name=l20 lab=NG}
C {lab_pin.sym} 220 0 0 0 {name=l21 lab=VSS}
T {8 times MN1
the resistor takes the difference} 240 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=R1 w=0.5u l=63u model=rppd body=VSS spiceprefix=X b=0 m=4}
C {lab_pin.sym} 400 70 0 0 {name=l22 lab=NR0}
C {lab_pin.sym} 400 130 0 0 {name=l23 lab=NR1}
T {rppd, three segments
sets the core current
63 um puts back the current that the
rhigh degeneration took from the core} 420 55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 100 0 0 {name=R2 w=0.5u l=63u model=rppd body=VSS spiceprefix=X b=0 m=4}
C {lab_pin.sym} 500 70 0 0 {name=l24 lab=NR1}
C {lab_pin.sym} 500 130 0 0 {name=l25 lab=NR2}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=R3 w=0.5u l=63u model=rppd body=VSS spiceprefix=X b=0 m=4}
C {lab_pin.sym} 600 70 0 0 {name=l26 lab=NR2}
C {lab_pin.sym} 600 130 0 0 {name=l27 lab=VSS}
T {OTA reference sink} 700 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN3 l=2u w=10u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l28 lab=IOTA}
C {lab_pin.sym} 820 30 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l30 lab=NG}
C {lab_pin.sym} 820 0 0 0 {name=l31 lab=VSS}
T {half of MN1
2 uA at the OTA diode voltage} 840 -45 0 0 0.2 0.2 {}
T {DAC gate line} 1100 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MP3 l=4u w=4u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 0 {name=l32 lab=NBIAS}
C {lab_pin.sym} 1220 -330 0 0 {name=l33 lab=PS3}
C {lab_pin.sym} 1180 -300 0 0 {name=l34 lab=PG}
C {lab_pin.sym} 1220 -300 0 0 {name=l35 lab=VDD}
T {4 uA into the reference, 1.5 times MP2
six units like MP2, so the ratio is set by rhigh} 1240 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1220 -400 0 0 {name=RD3 w=0.5u l=147u model=rhigh body=VDD spiceprefix=X b=0 m=6}
C {lab_pin.sym} 1220 -430 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 1220 -370 0 0 {name=l69 lab=PS3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MREF l=4u w=15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l36 lab=NBIAS}
C {lab_pin.sym} 1220 30 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l38 lab=NBIAS}
C {lab_pin.sym} 1220 0 0 0 {name=l39 lab=VSS}
T {short dense reference
W tuned for a 0.75 nA unit
its gm settles the unit gates
eight copies at eight times the current
keep the density and cut its shot noise at IIN} 1240 -45 0 0 0.2 0.2 {}
T {cascode line} 1500 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MP4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -270 0 0 {name=l40 lab=NCAS}
C {lab_pin.sym} 1620 -330 0 0 {name=l41 lab=PS4}
C {lab_pin.sym} 1580 -300 0 0 {name=l42 lab=PG}
C {lab_pin.sym} 1620 -300 0 0 {name=l43 lab=VDD}
T {0.2 uA
long rhigh holds it there now that PG sits lower} 1640 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1620 -400 0 0 {name=RD4 w=0.5u l=440u model=rhigh body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 -430 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 1620 -370 0 0 {name=l71 lab=PS4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MCAS l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l44 lab=NCAS}
C {lab_pin.sym} 1620 30 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l46 lab=NCAS}
C {lab_pin.sym} 1620 0 0 0 {name=l47 lab=VSS}
T {NCAS near 0.3 V
unit drains near 0.18 V} 1640 -45 0 0 0.2 0.2 {}
T {start-up} 1900 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=MS1 l=60u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -270 0 0 {name=l48 lab=SX}
C {lab_pin.sym} 2020 -330 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1980 -300 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 2020 -300 0 0 {name=l51 lab=VDD}
T {weak pull-up, about 0.1 uA} 2040 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MS2 l=2u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l52 lab=SX}
C {lab_pin.sym} 2020 30 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=l54 lab=NG}
C {lab_pin.sym} 2020 0 0 0 {name=l55 lab=VSS}
T {long and wide, holds SX low
even at the lowest NG} 2040 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -150 0 0 {name=MS3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -180 0 0 {name=l56 lab=PG}
C {lab_pin.sym} 2220 -120 0 0 {name=l57 lab=NG}
C {lab_pin.sym} 2180 -150 0 0 {name=l58 lab=SX}
C {lab_pin.sym} 2220 -150 0 0 {name=l59 lab=VSS}
T {pulls PG toward NG
until the core runs} 2240 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 -150 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 -180 0 0 {name=l60 lab=NG}
C {lab_pin.sym} 2400 -120 0 0 {name=l61 lab=VSS}
T {estimated wire loads} 2420 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 -150 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2500 -180 0 0 {name=l62 lab=PG}
C {lab_pin.sym} 2500 -120 0 0 {name=l63 lab=VSS}
