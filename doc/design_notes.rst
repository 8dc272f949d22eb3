Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix. Figures
come from schematic simulations at the corner named.

OTA
---

Open-loop gain stuck near 40 dB
   The folding sinks sat at the edge of saturation (0.12 V across them against 0.157 V needed),
   and the 0.5 um NMOS cascodes had an intrinsic gain of about 18. The sinks were made weak-inversion
   devices 4 um long and the cascodes 40 um wide and 2 um long. The kit's NMOS intrinsic gain levels
   off at 30 to 45 and needs at least 0.15 V across the device, so about 55 dB is the practical ceiling
   of this folded cascode.

GBW of 12.8 to 16 MHz
   The gates of the self-biased PMOS mirror (18 um2) put a pole near the GBW. The mirror devices were
   shortened to 4/1.5 um and the tail raised to 24 uA, which gives 16 to 21 MHz.

TIA testbench
-------------

Loop gain of -1 over three decades
   The AC test current of the bandwidth copy was still on during the loop-gain analysis and reached
   the loop copy through the shared VCM node. It is now switched off before the loop is measured, and
   each copy has its own 1 kohm VCM feed.

Planted fault crashed the bench instead of failing it
   With the OTA inputs swapped, the operating point latched at 0.015 V and the loop-gain probe had
   nothing to measure. Nodesets on the OTA's internal nodes, following {vdd}, let the solver find the
   balanced point, so the wrong loop sign shows as a negative phase margin. The bench names nets
   inside the OTA for this, and must follow any renaming.

Bias and DAC
------------

Units could not be in weak inversion
   Long sg13_lv_nmos devices have a very low threshold. A 4/20 um unit at 0.75 nA needs 27 mV at the
   gate at tt and a negative gate voltage at fast_hot, which no diode-connected reference can give.
   Narrow, long units (0.5/160 um, 80 um2) keep NBIAS above 0.08 V, hold the unit-to-reference ratio
   within about 10% across the corners and keep the unit sigma near 1%. They sit at the edge of weak
   and moderate inversion.

Reference density
   The current per um of width of the 4 um long reference rose 34% from 12 um to 18 um of width, so
   a small change of width moved full scale by a quarter. The width was set by simulation to 15 um.

Start-up device leaked at low temperature
   At slow_cold, and at 0 C with 1.32 V, the start-up's pull-down could not hold its node low and the
   start-up device fed current from PG into NG. A wide, long pull-down (20/2 um) and a longer pull-up
   fixed it.

Unit drains too high
   The first NCAS diode put the unit drains at 0.30 V and left the cascodes almost no headroom. A
   0.5/5 um diode puts them at 0.16 to 0.22 V across the corners.

Testbench control language
--------------------------

Vectors lost between analyses
   Each op, tran or noise analysis starts a new plot, and vectors made with let before it are no
   longer visible. Loop state and results that must outlive an analysis are kept in ``set``
   variables. In ``let`` and ``if``, ``>`` is read as an output redirection, so ``gt`` and ``lt``
   are used.

Comparator
----------

Memory of the previous decision
   The NOR latch loads the StrongARM outputs with a gate capacitance that depends on the latch's
   state, which shifted the threshold by about 0.3 mV towards the last decision. Each StrongARM
   output now drives a minimum inverter that always starts from the same state.

Kickback in place
   The input pair's gate charge gave -92 mV on VOUT and -44 mV on VCMF 4 ns after the rising edge,
   just as the decision is made, and CMP never flipped within 13 mV. Kick dummies alone
   over-corrected. Each input now sees 100 kohm of rhigh and 1 pF of cmim inside the cell, with the
   dummies kept, and the threshold in place is within 0.09 mV of the static one.

Offset sigma of 3.7 mV
   The 0.5 um2 cross-coupled PMOS and the minimum resets on the internal nodes dominated. Larger latch
   devices alone pushed the NMOS pair's share up, because the strongly inverted input pair gave no
   gain ahead of the latch. A weak tail keeps the 16 um2 pair near weak inversion, and with larger
   latch devices and resets the sigma is 1.34 mV over 16 samples at tt (a deck outside CI).

Operating point of the latch
   The operating point leaves the NOR latch half way (both outputs at 0.6 V). The first decision
   resolves it, and the comparator testbench skips that decision when it times CMP.

Channel testbench
-----------------

Two decisions in every clock period
   The adc_bridge that brings CLK to the search logic had separate low and high thresholds, so a
   5 ns falling edge passed through the unknown level. The logic saw 1 to x and x to 0 as two
   falling edges, and the code moved by two steps a period (64, 16, 28 at 30 nA). The bridge now has
   a single threshold at VDD/2.

Icarus consumed by the operating point
   An op ahead of the transient ran the co-simulation, and the transient then found it used
   ('This VVP simulation has already run'). The operating point is read from the first point of the
   transient instead.

Ten minutes for one corner
   A transient step of 20 ns also capped the internal step at 20 ns. With 0.5 us the step follows the
   circuit, and a corner takes about six minutes at tt.

DAC unit array layout
---------------------

The array is drawn by ``layout/dac.tcl`` and checked by ``signoff run signoff/dac.toml``. Each row
holds a unit and its own cascode, so the schematic (``xschem/dac_array.sch``) now has one cascode
per unit in place of one cascode of m copies per bit.

Generator edited the first device
   The second ``magic::gencell`` call, made while the first device was still selected, regenerated
   that device instead of adding a new one, and the 0.5/160 um unit disappeared from the cell. The
   script now deletes each prototype instance and clears the selection, and keeps only the
   generated cell for its instances.

Second-metal pads under the minimum area (M2.d)
   KLayout found 796 pads of 0.2 by 0.44 um (0.088 um2 against 0.144 um2). These are the
   generator's own source and drain pads wherever no wire lands on the second metal. Each pad is
   now lengthened to 0.36 um, outwards into the 0.6 um gap between devices.

Third-metal landings under the minimum area (M3.d)
   The two via landings where the half unit's XH net changes to the fourth metal were 0.3 by
   0.3 um. They are now 0.6 by 0.3 um.

Array testbench wrote one code
   ``wrdata`` in the operating-point plot wrote a single row, because that plot's scale has length
   one. The 128 codes now get a plot of their own with ``setscale``. A vector of another plot
   cannot be named through a variable (``$bits.bit0`` is read as one variable name), so the bit
   currents cross into the new plot as ``set`` variables.

Array row judged on the schematic
   With the bias cell listed in ``signoff/dac.toml`` without a layout, the DNL row failed as
   "bias has no layout yet". The array testbench now includes the bias cell's schematic netlist,
   and the drawn array is the only listed cell. The bias in that testbench is still the schematic.

Channel testbench three times slower
   The first cut ended every row with a 0.5/10 um dummy on both sides, which gave 531 devices in
   each array, 274 of them dummies. With three extracted arrays the channel testbench took 17.5
   minutes at tt (``signoff sim signoff/segnull.toml channel --corner tt``) against 7.8 on the
   schematic. The side dummies are now one device down each side, 210.5 um wide and 1 um long. The
   array has 267 devices, and the same run takes 10.5 minutes with the same residuals.

VSS label on a generated shape
   After that change LVS stopped with "the port VSS has no label on a drawn shape of the top cell",
   because the label sat on the side dummy's own strip. A short piece of that strip is now drawn
   again in the top cell under the label.
