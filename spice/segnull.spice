* Segnull channel top: TIA, baseline DAC, comparator and bias

.subckt segnull IIN VOUT VCM CLK CMP B0 B1 B2 B3 B4 B5 B6 DONE VDD VSS

* BIAS
xbias IOTA NBIAS NCAS REFD VCM VDD VSS bias

* TRANSIMPEDANCE AMPLIFIER
xtia IIN VOUT VCM IOTA VDD VSS tia

* COMPARATOR AND ITS REFERENCE
xvcmf VCM VCMF VSS vcmf
xcmp VOUT VCMF CLK CMP VDD VSS comparator

* BASELINE DAC
* Units that are steered away dump into VCM, which sources their current. The DAC comes last: a
* mismatch sample draws devices in netlist order, so the OTA and comparator testbenches, which
* place bias, TIA, VCMF and comparator in this order, draw the same devices as the channel.
xdac IIN VCM NBIAS NCAS REFD B0 B1 B2 B3 B4 B5 B6 DONE VDD VSS dac

.ends segnull
