ota_output_floor, attempt 2 of 3: cascodes doubled
==================================================

Row
   ota_output_floor, the lowest OTA output with the open-loop gain within 6 dB of mid-range, at
   most 0.15 V (signoff/segnull.toml).

Change
   As attempt 1 (RN 58 um), and the output NMOS cascodes doubled in width to 80 um, so each needs
   less gate overdrive at the same current.

Run
   The ota testbench (benches/ota.sp) at tt, slow_cold and fast_hot, on a scratch copy of commit
   f2f400e, schematic with the bias cell. The scratch copy and its logs were not kept; the figures
   below are those written into doc/design_notes.rst from that run.

Figures (schematic)
   Floor 0.21, 0.18 and 0.26 V at tt, slow_cold and fast_hot; open-loop gain 46 dB and GBW
   15.3 MHz at tt.

Outcome
   Not met at any corner, and no better than attempt 1 on the floor; not kept.
