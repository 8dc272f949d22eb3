ota_output_floor, attempt 3 of 3: sinks doubled
===============================================

Row
   ota_output_floor, the lowest OTA output with the open-loop gain within 6 dB of mid-range, at
   most 0.15 V (signoff/segnull.toml).

Change
   The folding sinks doubled in width to 144 um, the output NMOS cascodes at 80 um, and RN 30 um,
   to push both devices of the stack deeper into weak inversion.

Run
   The ota testbench (benches/ota.sp) at tt, slow_cold and fast_hot, on a scratch copy of commit
   f2f400e, schematic with the bias cell. The scratch copy and its logs were not kept; the outcome
   below is the one written into doc/design_notes.rst from that run.

Figures (schematic)
   No floor: with RN at 30 um the sinks leave saturation, and the testbench can no longer hold the
   output at 0.2 V, so the gain sweep has no mid-range to compare against.

Outcome
   Not met. A cascoded weak-inversion sink needs about four thermal voltages on each device, about
   0.2 V at 27 C, so 0.15 V is out of reach of this output stage. The headroom the row stands for
   is held by reset_margin_60, met at every corner.
