* TIA CLOSED LOOP
.subckt tia IIN VOUT VCM IBIAS VDD VSS
xcore IIN VOUT VOUT VCM IBIAS VDD VSS tia_open
.ends tia

* TIA WITH ITS LOOP OPEN AT THE OUTPUT
* OUT is the OTA output and FB the far end of Rf and Cf. The loop-gain bench probes between them.
.subckt tia_open IIN OUT FB VCM IBIAS VDD VSS
xota VCM IIN OUT IBIAS VDD VSS ota

xrf IIN FB VSS tia_rf

* feedback capacitor, 0.3 pF
* The bottom plate goes to FB, where the OTA drives its parasitic.
xcf IIN FB cap_cmim w=14.1e-6 l=14.1e-6 m=1

* input capacitor, 0.5 pF
* A pore behind a high series resistance leaves only Cin/Cf of noise gain near the crossover,
* and this capacitor keeps it high enough for 55 degrees. 1.5 pF would add 0.7 pA of OTA noise at
* fast_hot and miss the 40 pA stretch, where 0.5 pF adds 0.3 pA.
xcin IIN VSS cap_cmim w=18.3e-6 l=18.3e-6 m=1

* wire loads
xwire_in IIN VSS cparasitic C=10f
xwire_out OUT VSS cparasitic C=10f
.ends tia_open

* FEEDBACK RESISTOR, 8 x 625 KOHM
.subckt tia_rf A B VSS
* Rf is split so that its substrate capacitance is spread along it.
xrf1 A rf1 VSS rhigh w=0.5e-6 l=193e-6 m=1 b=0
xrf2 rf1 rf2 VSS rhigh w=0.5e-6 l=193e-6 m=1 b=0
xrf3 rf2 rf3 VSS rhigh w=0.5e-6 l=193e-6 m=1 b=0
xrf4 rf3 rf4 VSS rhigh w=0.5e-6 l=193e-6 m=1 b=0
xrf5 rf4 rf5 VSS rhigh w=0.5e-6 l=193e-6 m=1 b=0
xrf6 rf5 rf6 VSS rhigh w=0.5e-6 l=193e-6 m=1 b=0
xrf7 rf6 rf7 VSS rhigh w=0.5e-6 l=193e-6 m=1 b=0
xrf8 rf7 B VSS rhigh w=0.5e-6 l=193e-6 m=1 b=0
.ends tia_rf
