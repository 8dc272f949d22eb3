ota_output_floor, attempt 1 of 3: cascode gate lowered
=======================================================

Row
   ota_output_floor, the lowest OTA output with the open-loop gain within 6 dB of mid-range, at
   most 0.15 V (signoff/segnull.toml).

Change
   RN, the resistor that sets the gate of the output NMOS cascode in xschem/ota.sch, shortened
   from 115 to 58 um, so the cascode gate, and with it the drain of the folding sink, sits lower
   and the output can swing further down.

Run
   The ota testbench (benches/ota.sp) at tt, slow_cold and fast_hot, on a scratch copy of commit
   f2f400e, schematic with the bias cell. The scratch copy and its logs were not kept; the figures
   below are those written into doc/design_notes.rst from that run.

Figures (schematic)
   Floor 0.20, 0.17 and 0.24 V at tt, slow_cold and fast_hot, against 0.24, 0.20 and 0.29 V
   unchanged. At tt the open-loop gain fell from 51 to 43 dB, the GBW from 19 to 12.8 MHz, and the
   systematic offset rose from 0.47 to 1.6 mV.

Outcome
   Not met at any corner; the change costs gain that the residual and the phase margin depend on,
   so it was not kept.
