* TIA CLOSED LOOP
.subckt tia IIN VOUT VCM IBIAS VDD VSS
xcore IIN VOUT VOUT VCM IBIAS VDD VSS tia_open
.ends tia

* TIA WITH ITS LOOP OPEN AT THE OUTPUT
* OUT is the OTA output and FB the far end of Rf and Cf. The loop-gain bench probes between them.
.subckt tia_open IIN OUT FB VCM IBIAS VDD VSS
xota VCM IIN OUT IBIAS VDD VSS ota

xpassives IIN FB VSS tia_passives

* wire loads
xwire_in IIN VSS cparasitic C=10f
xwire_out OUT VSS cparasitic C=10f
.ends tia_open
