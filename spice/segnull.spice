* Segnull channel top: TIA, baseline DAC, comparator and bias

.subckt segnull IIN VOUT VCM CLK CMP B0 B1 B2 B3 B4 B5 B6 DONE VDD VSS

* BIAS
xbias IOTA NBIAS NCAS VDD VSS bias

* TRANSIMPEDANCE AMPLIFIER
xtia IIN VOUT VCM IOTA VDD VSS tia

* BASELINE DAC
* Units that are steered away dump into VCM, which sources their current.
xdac IIN VCM NBIAS NCAS B0 B1 B2 B3 B4 B5 B6 DONE VDD VSS dac

* COMPARATOR AND ITS REFERENCE
xvcmf VCM VCMF VSS vcmf
xcmp VOUT VCMF CLK CMP VDD VSS comparator

.ends segnull
