v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=IIN}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=FB}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=VSS}
T {FEEDBACK RESISTOR} -400 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -380 -100 0 0 {name=R1 w=0.5e-6 l=193e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -380 -130 0 0 {name=l1 lab=IIN}
C {lab_pin.sym} -380 -70 0 0 {name=l2 lab=RF1}
C {sg13g2_pr/rhigh.sym} -260 -100 0 0 {name=R2 w=0.5e-6 l=193e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -260 -130 0 0 {name=l3 lab=RF1}
C {lab_pin.sym} -260 -70 0 0 {name=l4 lab=RF2}
C {sg13g2_pr/rhigh.sym} -140 -100 0 0 {name=R3 w=0.5e-6 l=193e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -140 -130 0 0 {name=l5 lab=RF2}
C {lab_pin.sym} -140 -70 0 0 {name=l6 lab=RF3}
C {sg13g2_pr/rhigh.sym} -20 -100 0 0 {name=R4 w=0.5e-6 l=193e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -20 -130 0 0 {name=l7 lab=RF3}
C {lab_pin.sym} -20 -70 0 0 {name=l8 lab=RF4}
C {sg13g2_pr/rhigh.sym} 100 -100 0 0 {name=R5 w=0.5e-6 l=193e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -130 0 0 {name=l9 lab=RF4}
C {lab_pin.sym} 100 -70 0 0 {name=l10 lab=RF5}
C {sg13g2_pr/rhigh.sym} 220 -100 0 0 {name=R6 w=0.5e-6 l=193e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -130 0 0 {name=l11 lab=RF5}
C {lab_pin.sym} 220 -70 0 0 {name=l12 lab=RF6}
C {sg13g2_pr/rhigh.sym} 340 -100 0 0 {name=R7 w=0.5e-6 l=193e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 -130 0 0 {name=l13 lab=RF6}
C {lab_pin.sym} 340 -70 0 0 {name=l14 lab=RF7}
C {sg13g2_pr/rhigh.sym} 460 -100 0 0 {name=R8 w=0.5e-6 l=193e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 -130 0 0 {name=l15 lab=RF7}
C {lab_pin.sym} 460 -70 0 0 {name=l16 lab=FB}
T {Rf, 5.0 Mohm of event gain, in eight segments of 193 um (386 squares, about
625 kohm each), so that its substrate capacitance is spread along it} -400 -30 0 0 0.2 0.2 {}
T {FEEDBACK AND INPUT CAPACITORS} -400 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -380 200 0 0 {name=CF model=cap_cmim w=14.1e-6 l=14.1e-6 spiceprefix=X m=1}
C {lab_pin.sym} -380 170 0 0 {name=l17 lab=IIN}
C {lab_pin.sym} -380 230 0 0 {name=l18 lab=FB}
T {0.3 pF, the feedback pole with Rf (116 kHz at tt). The bottom
plate goes to FB, where the OTA drives its parasitic.} -360 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CIN model=cap_cmim w=18.3e-6 l=18.3e-6 spiceprefix=X m=1}
C {lab_pin.sym} 300 170 0 0 {name=l19 lab=IIN}
C {lab_pin.sym} 300 230 0 0 {name=l20 lab=VSS}
T {0.5 pF. A pore behind a high series resistance leaves only Cin/Cf of
noise gain near the crossover, and this capacitor keeps it high enough
for 55 degrees. 1.5 pF would add 0.7 pA of OTA noise at fast_hot and
miss the 40 pA stretch, where 0.5 pF adds 0.3 pA.} 320 245 0 0 0.2 0.2 {}
