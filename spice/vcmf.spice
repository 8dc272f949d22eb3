* COMPARATOR REFERENCE FILTER
.subckt vcmf VCM VCMF VSS

* about 92 kohm, 68 squares of rhigh
xr VCM VCMF VSS rhigh w=0.5e-6 l=34e-6 m=1 b=0

* 0.6 pF
* The TIA output is about 0.3 pF of its own plus 0 to 1 pF outside. Sweeping this capacitor
* from 0.2 to 1.2 pF, 0.6 pF gave the smallest worst-case kick at the comparator gates.
xc VCMF VSS cap_cmim w=20e-6 l=20e-6 m=1
.ends vcmf
