v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -600 -800 0 0 {name=p1 lab=IOTA}
C {opin.sym} -600 -780 0 0 {name=p2 lab=NBIAS}
C {opin.sym} -600 -760 0 0 {name=p3 lab=NCAS}
C {iopin.sym} -600 -740 0 0 {name=p6 lab=REFD}
C {ipin.sym} -600 -720 0 0 {name=p7 lab=VCM}
C {iopin.sym} -600 -700 0 0 {name=p4 lab=VDD}
C {iopin.sym} -600 -680 0 0 {name=p5 lab=VSS}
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
six units like MP2, so the ratio is set by rhigh} 1240 -345 0 0 0.2 0.2 {}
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
T {DAC FEED} -100 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP5 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l201 lab=FY}
C {lab_pin.sym} 20 570 0 0 {name=l202 lab=PS5}
C {lab_pin.sym} -20 600 0 0 {name=l203 lab=PG}
C {lab_pin.sym} 20 600 0 0 {name=l204 lab=VDD}
T {core finger into MA} 40 555 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 20 500 0 0 {name=RD5 w=0.5u l=147u model=rhigh body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 470 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 20 530 0 0 {name=l206 lab=PS5}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=MA l=20u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 0 {name=l207 lab=FY}
C {lab_pin.sym} 20 880 0 0 {name=l208 lab=VSS}
C {lab_pin.sym} -20 850 0 0 {name=l209 lab=FX}
C {lab_pin.sym} 20 850 0 0 {name=l210 lab=VSS}
T {VGS across RC
long, so its VGS rises at slow_cold
and cancels the wcs rppd, large for its flicker} 40 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 750 0 0 {name=MB l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 720 0 0 {name=l211 lab=FW}
C {lab_pin.sym} 220 780 0 0 {name=l212 lab=FX}
C {lab_pin.sym} 180 750 0 0 {name=l213 lab=FY}
C {lab_pin.sym} 220 750 0 0 {name=l214 lab=VSS}
T {wide, keeps its drain clear of FX} 240 705 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 950 0 0 {name=RC w=0.5u l=1263u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 920 0 0 {name=l215 lab=FX}
C {lab_pin.sym} 400 980 0 0 {name=l216 lab=VSS}
T {rppd, 660 kohm
feed of 480 nA, about 10% over the corners} 420 905 0 0 0.2 0.2 {}
T {feed mirror, five fingers to two} 700 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=MF0 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 630 0 0 {name=l217 lab=FW}
C {lab_pin.sym} 720 570 0 0 {name=l218 lab=FS0}
C {lab_pin.sym} 680 600 0 0 {name=l219 lab=FG}
C {lab_pin.sym} 720 600 0 0 {name=l220 lab=VDD}
T {diode finger} 740 555 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 720 500 0 0 {name=RF0 w=0.5u l=900u model=rhigh body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 470 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 720 530 0 0 {name=l222 lab=FS0}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MF1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l223 lab=FW}
C {lab_pin.sym} 920 570 0 0 {name=l224 lab=FS1}
C {lab_pin.sym} 880 600 0 0 {name=l225 lab=FG}
C {lab_pin.sym} 920 600 0 0 {name=l226 lab=VDD}
C {sg13g2_pr/rhigh.sym} 920 500 0 0 {name=RF1 w=0.5u l=900u model=rhigh body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 470 0 0 {name=l227 lab=VDD}
C {lab_pin.sym} 920 530 0 0 {name=l228 lab=FS1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 600 0 0 {name=MF2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 630 0 0 {name=l229 lab=FW}
C {lab_pin.sym} 1120 570 0 0 {name=l230 lab=FS2}
C {lab_pin.sym} 1080 600 0 0 {name=l231 lab=FG}
C {lab_pin.sym} 1120 600 0 0 {name=l232 lab=VDD}
C {sg13g2_pr/rhigh.sym} 1120 500 0 0 {name=RF2 w=0.5u l=900u model=rhigh body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 470 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 1120 530 0 0 {name=l234 lab=FS2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=MF3 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 0 {name=l235 lab=FW}
C {lab_pin.sym} 1320 570 0 0 {name=l236 lab=FS3}
C {lab_pin.sym} 1280 600 0 0 {name=l237 lab=FG}
C {lab_pin.sym} 1320 600 0 0 {name=l238 lab=VDD}
C {sg13g2_pr/rhigh.sym} 1320 500 0 0 {name=RF3 w=0.5u l=900u model=rhigh body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 470 0 0 {name=l239 lab=VDD}
C {lab_pin.sym} 1320 530 0 0 {name=l240 lab=FS3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MF4 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l241 lab=FW}
C {lab_pin.sym} 1520 570 0 0 {name=l242 lab=FS4}
C {lab_pin.sym} 1480 600 0 0 {name=l243 lab=FG}
C {lab_pin.sym} 1520 600 0 0 {name=l244 lab=VDD}
C {sg13g2_pr/rhigh.sym} 1520 500 0 0 {name=RF4 w=0.5u l=900u model=rhigh body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 470 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 1520 530 0 0 {name=l246 lab=FS4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 600 0 0 {name=MF5 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 630 0 0 {name=l247 lab=REFD}
C {lab_pin.sym} 1720 570 0 0 {name=l248 lab=FS5}
C {lab_pin.sym} 1680 600 0 0 {name=l249 lab=FG}
C {lab_pin.sym} 1720 600 0 0 {name=l250 lab=VDD}
T {output finger, 192 nA into REFD} 1740 555 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1720 500 0 0 {name=RF5 w=0.5u l=900u model=rhigh body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 470 0 0 {name=l251 lab=VDD}
C {lab_pin.sym} 1720 530 0 0 {name=l252 lab=FS5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 600 0 0 {name=MF6 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 630 0 0 {name=l253 lab=REFD}
C {lab_pin.sym} 1920 570 0 0 {name=l254 lab=FS6}
C {lab_pin.sym} 1880 600 0 0 {name=l255 lab=FG}
C {lab_pin.sym} 1920 600 0 0 {name=l256 lab=VDD}
C {sg13g2_pr/rhigh.sym} 1920 500 0 0 {name=RF6 w=0.5u l=900u model=rhigh body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 470 0 0 {name=l257 lab=VDD}
C {lab_pin.sym} 1920 530 0 0 {name=l258 lab=FS6}
T {identical fingers, so the ratio is a count
0.28 V on each rhigh cuts their noise to a quarter of shot noise
the gates sit below the diode drains so that FW clears FX at 1.08 V} 700 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 900 0 0 {name=MLS l=6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 870 0 0 {name=l259 lab=VDD}
C {lab_pin.sym} 720 930 0 0 {name=l260 lab=FG}
C {lab_pin.sym} 680 900 0 0 {name=l261 lab=FW}
C {lab_pin.sym} 720 900 0 0 {name=l262 lab=VSS}
T {level shift of the finger gates} 740 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MLB l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l263 lab=FG}
C {lab_pin.sym} 920 930 0 0 {name=l264 lab=VSS}
C {lab_pin.sym} 880 900 0 0 {name=l265 lab=NG}
C {lab_pin.sym} 920 900 0 0 {name=l266 lab=VSS}
T {its sink, about 15 nA} 940 855 0 0 0.2 0.2 {}
T {REFD RETURN} 2300 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2320 700 0 0 {name=RDR0 w=0.5u l=367.6u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2320 670 0 0 {name=l267 lab=REFD}
C {lab_pin.sym} 2320 730 0 0 {name=l268 lab=RR1}
T {4 Mohm to VCM in four segments
REFD is the loop pole, well above the crossover} 2340 655 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2420 700 0 0 {name=RDR1 w=0.5u l=367.6u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2420 670 0 0 {name=l269 lab=RR1}
C {lab_pin.sym} 2420 730 0 0 {name=l270 lab=RR2}
C {sg13g2_pr/rhigh.sym} 2520 700 0 0 {name=RDR2 w=0.5u l=367.6u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 670 0 0 {name=l271 lab=RR2}
C {lab_pin.sym} 2520 730 0 0 {name=l272 lab=RR3}
C {sg13g2_pr/rhigh.sym} 2620 700 0 0 {name=RDR3 w=0.5u l=367.6u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2620 670 0 0 {name=l273 lab=RR3}
C {lab_pin.sym} 2620 730 0 0 {name=l274 lab=VCM}
T {GATE LINE DRIVER} 2900 450 0 0 0.2 0.2 {}
T {class-AB: each output device sits on a follower of VCM and is gated by REFD
quiescent a few nA a side, slew current set by the followers} 2900 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 700 0 0 {name=MRU l=1u w=76u ng=76 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 670 0 0 {name=l275 lab=VDD}
C {lab_pin.sym} 2920 730 0 0 {name=l276 lab=SU}
C {lab_pin.sym} 2880 700 0 0 {name=l277 lab=VCM}
C {lab_pin.sym} 2920 700 0 0 {name=l278 lab=VSS}
T {follower of VCM, 300 times the W/L of MNU,
so MNU idles at a few nA} 2940 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 850 0 0 {name=MSK l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 820 0 0 {name=l279 lab=SU}
C {lab_pin.sym} 3120 880 0 0 {name=l280 lab=VSS}
C {lab_pin.sym} 3080 850 0 0 {name=l281 lab=NG}
C {lab_pin.sym} 3120 850 0 0 {name=l282 lab=VSS}
T {1.6 core fingers, the slew limit} 3140 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 650 0 0 {name=MNU l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 620 0 0 {name=l283 lab=U}
C {lab_pin.sym} 3120 680 0 0 {name=l284 lab=SU}
C {lab_pin.sym} 3080 650 0 0 {name=l285 lab=REFD}
C {lab_pin.sym} 3120 650 0 0 {name=l286 lab=VSS}
T {up output, large for its flicker} 3140 605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 450 0 0 {name=MPU l=16u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 480 0 0 {name=l287 lab=U}
C {lab_pin.sym} 3320 420 0 0 {name=l288 lab=VDD}
C {lab_pin.sym} 3280 450 0 0 {name=l289 lab=U}
C {lab_pin.sym} 3320 450 0 0 {name=l290 lab=VDD}
T {mirror 4 : 1 into the line
long, for flicker} 3340 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 450 0 0 {name=MPO l=16u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 480 0 0 {name=l291 lab=NBIAS}
C {lab_pin.sym} 3520 420 0 0 {name=l292 lab=VDD}
C {lab_pin.sym} 3480 450 0 0 {name=l293 lab=U}
C {lab_pin.sym} 3520 450 0 0 {name=l294 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 850 0 0 {name=MSK2 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 820 0 0 {name=l295 lab=PD}
C {lab_pin.sym} 3920 880 0 0 {name=l296 lab=VSS}
C {lab_pin.sym} 3880 850 0 0 {name=l297 lab=NG}
C {lab_pin.sym} 3920 850 0 0 {name=l298 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 450 0 0 {name=MPD0 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 480 0 0 {name=l299 lab=PD}
C {lab_pin.sym} 3920 420 0 0 {name=l300 lab=VDD}
C {lab_pin.sym} 3880 450 0 0 {name=l301 lab=PD}
C {lab_pin.sym} 3920 450 0 0 {name=l302 lab=VDD}
T {mirror of MSK2 into SP} 3940 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 450 0 0 {name=MPD1 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 480 0 0 {name=l303 lab=SP}
C {lab_pin.sym} 4120 420 0 0 {name=l304 lab=VDD}
C {lab_pin.sym} 4080 450 0 0 {name=l305 lab=PD}
C {lab_pin.sym} 4120 450 0 0 {name=l306 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 700 0 0 {name=MRD l=1u w=190u ng=190 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 730 0 0 {name=l307 lab=VSS}
C {lab_pin.sym} 4320 670 0 0 {name=l308 lab=SP}
C {lab_pin.sym} 4280 700 0 0 {name=l309 lab=VCM}
C {lab_pin.sym} 4320 700 0 0 {name=l310 lab=VDD}
T {follower of VCM, 380 times the W/L of MPDS} 4340 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 650 0 0 {name=MPDS l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 680 0 0 {name=l311 lab=V}
C {lab_pin.sym} 4520 620 0 0 {name=l312 lab=SP}
C {lab_pin.sym} 4480 650 0 0 {name=l313 lab=REFD}
C {lab_pin.sym} 4520 650 0 0 {name=l314 lab=VDD}
T {down output, large for its flicker} 4540 605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 850 0 0 {name=MNV l=16u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 820 0 0 {name=l315 lab=V}
C {lab_pin.sym} 4720 880 0 0 {name=l316 lab=VSS}
C {lab_pin.sym} 4680 850 0 0 {name=l317 lab=V}
C {lab_pin.sym} 4720 850 0 0 {name=l318 lab=VSS}
T {mirror 4 : 1 out of the line
narrow, so that its leakage at fast_hot
stays under the quiescent current} 4740 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 850 0 0 {name=MNO l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 820 0 0 {name=l319 lab=NBIAS}
C {lab_pin.sym} 4920 880 0 0 {name=l320 lab=VSS}
C {lab_pin.sym} 4880 850 0 0 {name=l321 lab=V}
C {lab_pin.sym} 4920 850 0 0 {name=l322 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 1200 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 0 {name=l323 lab=FY}
C {lab_pin.sym} 2400 1230 0 0 {name=l324 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2500 1200 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2500 1170 0 0 {name=l325 lab=FX}
C {lab_pin.sym} 2500 1230 0 0 {name=l326 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2600 1200 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2600 1170 0 0 {name=l327 lab=FW}
C {lab_pin.sym} 2600 1230 0 0 {name=l328 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2700 1200 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2700 1170 0 0 {name=l329 lab=FG}
C {lab_pin.sym} 2700 1230 0 0 {name=l330 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 1200 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2800 1170 0 0 {name=l331 lab=REFD}
C {lab_pin.sym} 2800 1230 0 0 {name=l332 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2900 1200 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2900 1170 0 0 {name=l333 lab=SU}
C {lab_pin.sym} 2900 1230 0 0 {name=l334 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3000 1200 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3000 1170 0 0 {name=l335 lab=SP}
C {lab_pin.sym} 3000 1230 0 0 {name=l336 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3100 1200 0 0 {name=CW10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3100 1170 0 0 {name=l337 lab=U}
C {lab_pin.sym} 3100 1230 0 0 {name=l338 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3200 1200 0 0 {name=CW11 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3200 1170 0 0 {name=l339 lab=V}
C {lab_pin.sym} 3200 1230 0 0 {name=l340 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3300 1200 0 0 {name=CW12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3300 1170 0 0 {name=l341 lab=PD}
C {lab_pin.sym} 3300 1230 0 0 {name=l342 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1100 0 0 {name=MCL1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1070 0 0 {name=l501 lab=REFD}
C {lab_pin.sym} 2320 1130 0 0 {name=l502 lab=VCM}
C {lab_pin.sym} 2280 1100 0 0 {name=l503 lab=REFD}
C {lab_pin.sym} 2320 1100 0 0 {name=l504 lab=VSS}
T {clamp, REFD within about 0.4 V of VCM
so that REFD does not pull the rows' cascode
sources up while the rows are off at start-up
long and narrow, so it leaks little at balance} 2340 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1300 0 0 {name=MCL2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1270 0 0 {name=l505 lab=VCM}
C {lab_pin.sym} 2320 1330 0 0 {name=l506 lab=REFD}
C {lab_pin.sym} 2280 1300 0 0 {name=l507 lab=VCM}
C {lab_pin.sym} 2320 1300 0 0 {name=l508 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1100 0 0 {name=CFY model=cap_cmim w=28.3e-6 l=28.3e-6 spiceprefix=X m=1}
C {lab_pin.sym} 600 1070 0 0 {name=l509 lab=FY}
C {lab_pin.sym} 600 1130 0 0 {name=l510 lab=VSS}
T {1.2 pF, margin of the VGS/RC loop} 620 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1100 0 0 {name=CFW model=cap_cmim w=25.8e-6 l=25.8e-6 spiceprefix=X m=1}
C {lab_pin.sym} 800 1070 0 0 {name=l511 lab=FW}
C {lab_pin.sym} 800 1130 0 0 {name=l512 lab=VSS}
T {1 pF, margin of the level-shift loop} 820 1055 0 0 0.2 0.2 {}
