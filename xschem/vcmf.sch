v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VCM}
C {opin.sym} -400 -280 0 0 {name=p2 lab=VCMF}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=VSS}
T {COMPARATOR REFERENCE FILTER} -400 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -380 -100 0 0 {name=R1 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -380 -130 0 0 {name=l1 lab=VCM}
C {lab_pin.sym} -380 -70 0 0 {name=l2 lab=VCMF}
T {about 92 kohm, 68 squares} -360 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -100 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 spiceprefix=X m=1}
C {lab_pin.sym} -200 -130 0 0 {name=l3 lab=VCMF}
C {lab_pin.sym} -200 -70 0 0 {name=l4 lab=VSS}
T {0.6 pF. The TIA output is about 0.3 pF of its own plus 0 to 1 pF
outside. Sweeping this capacitor from 0.2 to 1.2 pF, 0.6 pF gave
the smallest worst-case kick at the comparator gates.} -180 -55 0 0 0.2 0.2 {}
