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

Output floor above 0.15 V
   The floor (lowest output with the open-loop gain within 6 dB of mid-range) is 0.24, 0.20 and
   0.29 V at tt, slow_cold and fast_hot against the 0.15 V the OTA was sized for. The output sits
   on an NMOS cascode over a folding sink, both in weak inversion, and each needs about four
   thermal voltages across it to stay saturated, so the stack needs about 0.2 V at 27 C and more
   when hot. Three attempts were run with the ota testbench at the three corners on commit
   f2f400e, in scratch copies:

   1. Cascode gate lowered (RN 115 to 58 um): floor 0.20, 0.17 and 0.24 V, but the open-loop gain
      fell from 51 to 43 dB, the GBW from 19 to 12.8 MHz and the systematic offset rose from 0.47
      to 1.6 mV at tt.
   2. Cascodes doubled to 80 um as well: floor 0.21, 0.18 and 0.26 V, gain 46 dB, GBW 15.3 MHz.
   3. Sinks doubled to 144 um, cascodes 80 um, RN 30 um: the sinks leave saturation, and the
      testbench can no longer hold the output at 0.2 V.

   None reaches 0.15 V at every corner, and each costs gain that the residual and the phase margin
   depend on, so the design keeps its sizes. The row stays open with its best figure. The headroom
   it stands for is held by reset_margin_60, met at every corner.

TIA
---

Phase margin lost behind the pore's series resistance
   With Rs of 50 kohm and no load on VOUT the margin was 53.6 degrees at tt, and 46.8 degrees
   with 100 kohm (the swept tia testbench on the circuit of commit c22bd5e). Rs cuts the pore's
   capacitance off from IIN above 1/(2 pi Rs Cpore), so the noise gain falls to 1 + Cin/Cf and
   the loop crosses at tens of MHz, near the OTA's second poles. A 0.5 pF cmim from IIN to VSS
   raises that shelf, and the worst margin over Rs 0 to 100 kohm, 5 to 15 pF and 0 and 1 pF on
   VOUT is 68.9, 74.0 and 68.4 degrees at tt, slow_cold and fast_hot (tia testbench, commit
   81c77df, schematic with the extracted DAC array). The worst case is now 100 kohm with 15 pF
   and no load at every corner.

Input capacitor of 1.5 pF over the noise stretch
   The 1.5 pF first planned gave 96 to 101 degrees at 100 kohm over the corners, but it adds the
   OTA's voltage noise across a larger input capacitance, and the noise testbench gave 40.24 pA
   at fast_hot against the 40 pA stretch. With 0.5 pF the same run gives 39.77 pA, and tt and
   slow_cold give 37.82 and 36.89 pA.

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

Loop gain of -1 at every frequency in the sweep
   The first sweep named the probe's first-run vectors as ``{$plot}.v(x)``, which did not give the
   vectors of that plot, and the loop gain came out as -1 with no crossing. The
   vectors are copied into plain ones (``vx1``, ``ix1``) in that plot, and those are named.

Margin read at the first crossing only
   At 20 kohm, 10 pF and no load the loop gain at tt falls through 0 dB at 0.68 MHz, rises back
   through it at 1.5 MHz and falls again at 18.7 MHz, with margins of 145.0, 175.2 and 92.8
   degrees. The testbench now takes the phase at every crossing, rising or falling, interpolated
   between the two points on either side, and keeps the worst.

Step response at a 5 ns ceiling
   The 1 nA step at the worst case took 110 s at tt with a 5 ns step ceiling. With 20 ns it takes
   about 20 s, and the overshoot moved from 0.040 to 0.042%.

Planted fault voided by the step response
   With the OTA inputs swapped VOUT sits on the rail in the transient, and the check on the size of
   the step stopped the run, so every row read "not measured". The step is now skipped when the
   worst margin is negative, and the fault shows -89.7 degrees on phase_margin at tt.

Wall time
   The tia testbench at tt (``signoff sim signoff/segnull.toml tia --corner tt --samples 0``) took
   29 s on commit c22bd5e and 109 s on commit 81c77df, run one after the other with a machine load
   of about 4.6.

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

Reference noise of 25 to 33 pA
   The gate line carried 25 to 33 pA of the input-referred noise against 12 pA budgeted, so the
   stretch row of 40 pA was missed at every corner. A .noise run with per-device output (a deck
   outside CI, code 63 at fast_hot, 50 points a decade) put MP2 at 16 pA, MP3 at 13 pA and MREF at
   9.5 pA, then MN1, the core's rppd and MP1 at 3 to 5 pA each. Flicker and channel noise of the
   PMOS mirror and the shot noise of a 0.53 uA reference dominated. We kept the fix inside the
   bias cell and added no switch. The attempts, all at fast_hot on the same deck:

   - The reference branch (MP3, MREF) at four times the current, with the same MREF density, left
     21.8 pA. PG itself was the noise.
   - rhigh of 147 um (about 0.25 V) in the source of every PMOS of the mirror divides their own
     noise by 1 + gm R. This left 13.7 pA, now from MN1, the rppd and MREF.
   - The core at twice its current (every device and resistor doubled) left 8.9 pA.

   The cell now has the core at four times the first cut (2.6 uA at tt), the reference at eight
   times (4 uA) and the degenerated mirror. The noise testbench gives 37.5, 36.6 and 39.5 pA at tt,
   slow_cold and fast_hot, with a reference share of 7.7, 8.5 and 6.5 pA. Without any reference
   noise fast_hot is at 39.0 pA (DAC units 29 pA, OTA 19 pA, Rf 16 pA), so this corner keeps only
   0.5 pA of margin whatever the bias does. The supply current rises by about 7 uA.

Filter on NBIAS
   A series resistor into the unit gates adds its own 4kTR, and with the pole inside the band the
   noise on the line tends to the kT/C of the gate line, which is more than the reference gives
   today. Only a pole below 100 Hz removes the flicker, and its time constant of more than 1.6 ms
   cannot meet the 200 us start-up. A filter would need a bypass switch while the search runs, so
   we did not use one.

Core current fell 10% with the degeneration
   In the first cut MP1 had 0.3 to 0.4 V more across it than the diode MP2, and channel-length
   modulation raised the core current. With rhigh in both sources the mirror is close to 1:1 and the
   core current fell by 7 to 13% across the corners, which would have moved IOTA. The rppd segments
   were shortened from 70 to 63 um, and the OTA diode voltage is back within 4 mV of the first cut.

NCAS rose with PG
   PG sits about 0.3 V lower with the degeneration, and MP4 on a 147 um rhigh put NCAS 77 mV high
   at fast_hot. A 440 um rhigh holds NCAS within 11 mV of the first cut.

Dead start with uic kicked the core alive
   With uic every node that has no .ic starts at 0 V while the supply is already up. The steps on
   IOTA and the DAC nodes at time zero couple through the gate-drain capacitance into NG and start
   the core even without MS3 (4.1 us at tt). The dead-state case of the startup testbench therefore
   holds the .ic nodes through the initial operating point and releases them at time zero, so the
   rest of the circuit starts consistent with the dead core.

Zero state does not hold without the start-up device
   With MS3 removed the core still leaves its zero state, after 7.7, 40.9 and 4.4 us at tt,
   slow_cold and fast_hot. At zero gate voltage the 32 low-threshold copies of MN2 leak enough to
   pull PG down and start the loop. No fault was planted for the start-up, because its removal is
   not caught by any row.

DAC reference loop
------------------

The reference rows, their feed and the gate-line driver were sized in decks outside the repository
on the schematic bias cell and the extracted array, at tt, slow_cold and fast_hot and at the four
corner crossings. The entries keep the failures met on the way.

Driver in a relay oscillation
   A first driver whose output grows exponentially with REFD - VCM, with 0.7 to 1.2 uA of slew and
   8 Mohm from REFD to VCM, never settled from a 10 us ramp: NBIAS and REFD swung between the rails
   for the whole 300 us at every corner, though the small-signal margin was over 70 degrees. REFD
   follows the rows only after the pole of the return resistor and REFD's own capacitance, about
   3 us at 8 Mohm, and in that time the full slew current carries the line further than the few
   millivolts over which the driver is linear. The return resistor is 4 Mohm.

Overshoot at start-up
   With 4 Mohm the loop settled at the three corners, but a reading of the built loop found NBIAS
   carried 1.4 to 2 times past its final full scale at every corner, and a relay oscillation of
   about 35 us at ss, 1.32 V, 0 C that never settled. While the rows are off, the feed lifts REFD to
   about 1.09 V, and through the cascodes REFD pulls the rows' cascode sources above NCAS. When
   NBIAS reaches its final value the rows conduct only once those nodes have come down and REFD
   has slewed back across its own capacitance, and meanwhile the driver keeps its full slew. Two
   long NMOS diodes (MCL1, MCL2, 0.3/10 um) now clamp REFD within about 0.4 V of VCM, and the
   followers' tails were cut from about 3 to 2 uA. The start-up testbench's worst case is now the
   10 us ramp at fast_hot, at about 140 us, where the loop's crossover is lowest.

Feed fingers stacked on the diode drains
   With the five diode fingers connected as plain diodes, MB had 2 mV across it at slow_cold and the
   LSB fell to 0.709 nA. The finger gates now sit about 0.2 V below the diode drains, through the
   follower MLS, and the degeneration was cut from 0.35 to 0.28 V at tt, so MB keeps 0.14 V at
   slow_cold and the diode fingers 0.11 V at fast_hot.

Feed's inner loops
   The VGS/RC loop (MA, MB) had 22 to 29 degrees of margin at 11 to 14 MHz with only the estimated
   wire loads on its nodes, and a 20 nA step into FY rang with 42 to 56% overshoot. 1.2 pF of cmim
   on FY and 1 pF on FW bring the VGS/RC loop and the level-shift loop (FW, MLS, FG) to 63 to 78
   degrees at the three corners and the crossings, from a Tian probe at MB's and MLS's gates in a
   deck outside CI.

Wide follower fingers
   The PMOS follower MRD in 12.5 um fingers balanced the driver 28 mV above VCM, and with 25 um
   fingers its source rose instead of falling. In 5 um or 1 um fingers its voltage falls
   monotonically with width. Both followers are drawn in 1 um fingers.

Wide sink leaking at fast_hot
   A 16/2 um NMOS sink on the gate line leaked about 50 nA at zero gate voltage at fast_hot, many
   times the driver's quiescent current, and REFD settled 195 mV above VCM. The sink is 2/16 um,
   whose leakage stays well under the quiescent current.

Noise stretch missed at fast_hot
   With the first sizes the noise testbench gave 40.31 pA at fast_hot, over the 40 pA stretch.
   REFD carries the rows' and the feed's noise across 4 Mohm, and the first array routed each
   reference row's drain stub across all eight Y buses, so REFD coupled 201 fF into the steered
   drains and from there into IIN. REFD now runs nearest the rows, where no reference stub crosses
   a Y bus, and 4 um from Y0, which leaves 55 fF, most of it where the Y6 stubs cross REFD. The
   driver's output devices and MA were made four times larger for their flicker, and the loop's
   crossover at fast_hot lowered from 4.3 to 2.8 kHz. On a deck at 59 nA the DAC's output noise at
   fast_hot fell from 29.92 to 29.16 pA.

Model agreement within one code
   With the LSB at 0.754 nA one code is more than the 0.75 nA of model_agreement. At tt the 30 nA
   lane's eighth decision sits 0.18 mV from the comparator's threshold, and the model's comparator
   noise (0.73 mV rms) took the other branch, so the model ended one code below the transistors,
   0.756 nA apart, though its run without noise ends on their code. The transistors are silent in
   a transient, so the agreement is now taken against the model with its noise off, like the
   decision rows, and the residual with noise is printed beside it.

Tia testbench six minutes a corner
   With two DACs of 779 devices the pore sweep's 60 AC analyses took about 8 minutes at tt, against
   43 s before. KLU brings it under 6 minutes with every margin the same to 0.001 degree (and the
   guesses below to under 2.5 minutes). The sweep
   now starts with the specification's own case (5 kohm, 10 pF) and stops at the first negative
   margin, so the swapped-input fault no longer runs the whole sweep at every corner.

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

Testbenches on the bias cell
----------------------------

OTA testbench three minutes a corner
   With the bias cell, the comparator and a second TIA at reset in the deck, every operating point
   of the output-floor walk restarted with gmin stepping. Walking in 5 mV steps took 2 min 53 s at
   tt. The walk keeps its 10 mV steps and prints the last level that still held, so the reset
   margin that the bench prints is low by up to 10 mV, never high.

Comparator testbench twelve minutes a corner
   The two in-place copies carry the real DAC at code 40, and 127 long unit devices each made the
   805 us of transient cost 12 CPU-minutes at tt. The coarse ramp now starts 1.5 nA above the
   residual that the operating point shows, so both ramps need only 20 cycles. The bench takes
   6.7 minutes, and the thresholds moved by less than 0.003 mV.

Every operating point in gmin stepping
   Once the gate-line driver joined the bias cell, every operating point of every testbench that
   holds it fell back to gmin stepping over the whole netlist: 62 times in the tia testbench, which
   took 9 minutes at slow_cold. The same fallback settled the planted swapped-input fault with VOUT
   at 0.015 V, where the testbench stops on its operating-point check, a crash and no catch (the
   nodesets of the first bias cell had gone with its nodes). The tia, ota and dac testbenches,
   which solve tens of operating points a run, now give the bias cell's nodes as guesses, linear in
   the supply between the slow_cold, tt and fast_hot operating points (guesses at the tt values
   alone still left slow_cold in gmin stepping), and the dac testbench also its steered drains and
   its OTA's inner nodes. The tia testbench runs in 1.5 to 2.3 minutes a corner alone, with every
   margin as before to 0.001 degree, the swapped-input fault reads -69 degrees at tt, and an
   operating point of the dac testbench takes 3.2 s in place of 10.6 s with the same currents.
   Testbenches with one to four operating points keep none: in the noise testbench the same
   guesses left the comparator's latch balanced at slow_cold, and in the comparator testbench they
   flipped the static comparator's output, and in CI's mismatch run they sent cmp_offset's sample 5
   into "timestep too small" at the first clock edge.

OTA output walk on a rail
   In the ota testbench the walk's operating points still started singular, at the PSP noise
   nodes of the steering switches among others, and under KLU the fallback put OUT on the rail at
   0.22 V at slow_cold in one CI run and at 0.34 V at fast_hot after the guesses were added. 1 Tohm
   of rshunt on every node held the walk at the three corners, but the first operating point at tt
   with res and cap at wcs still went to the rail. Under the default sparse solver, with guesses
   for the bias cells, the DAC's steered drains, the outputs and the OTA's inner nodes, every
   level holds at the three corners and at the crossings typical_rc_wcs and slow_cold_high, at
   about 2.2 minutes a corner and with every figure as before.

Start-up drift read the loop's settling
   The start-up testbench failed at fast_hot with the 10 us ramp within 1% after 133 us, because
   its drift check over the last 100 us of a 300 us run read 0.21% against 0.2%. The gate-line
   loop settles its last percent with a time constant of about 60 us there, so at 200 to 300 us it
   is still settling, not creeping. Each run now lasts 500 us past the ramp, where the drift over
   the last 100 us is 0.002%, and the ramp and the dead start are 133 and 140 us at fast_hot. The
   dead copy has its own supply, so the 10 us ramp's run also gives the dead start, and the bench
   runs two transients instead of three. The 1 ms ramp, within 1% before the ramp ends at every
   corner, runs 300 us past it with steps of up to 2 us, and the bench takes about 1.5 minutes a
   corner in place of 2.8, with the same figures.

Reset held for 22 us
   The channel testbench released RST_N at 22 us, though the transient starts from the operating
   point of the reset state and the search logic takes its reset asynchronously. The first 10 us
   were idle. Release is now at 12 us, at the same phase of the clock, so every decision comes 10 us
   earlier in a run 10 us shorter, in the channel testbench and in the model's two channel copies.

A period of settling that nothing read
   The event gain was read over the third period after the blockade step, so the channel ran 30
   us past it. VOUT over the second period differs from the third by at most 0.005% at the three
   corners, and the gain is now read over the second, which ends the run at 163 us. The model's
   case copy at tt stops at 130 us, a period after DONE, since its last code is read 7.5 us after
   the last rising edge ahead of DONE. The late part of a channel run is its costliest: at tt the
   95 to 173 us of the run took 9.6 Newton iterations a time point (7.1 without the blockade step)
   against 3.4 before 95 us, from profiles of the channel testbench with ngspice's acct option.

Lane read again for each pore current
   The lane testbench set the pore current by a parameter, which ngspice applies only by reading
   the whole lane again (reset), twice a run, and each reading solved its operating point from
   nothing. The pore resistor is now altered in place. With the operating-point guesses a lane
   takes 9 s in place of 29 s at tt on a mismatch sample, with the same figures to 0.02%, and it
   runs 83 times in CI (40 mismatch samples, again under the input-pair fault, and the model's
   three).

Eighteen runs on eight cores
   signoff runs eight benches side by side, and each mismatch sample and each model corner started
   its lane, cmp_offset and swing decks at once, so CI opened with the three channel runs and five
   mismatch samples, 18 ngspice runs on 8 cores. Every run slowed, the channel at tt to 27 minutes
   of wall time, which alone set the spec check's 28 minutes. The three decks now run one after
   another in the same folder (a sample takes about 2 s longer), and the model's channel copies
   still run beside them.

Mismatch testbenches
--------------------

Threshold search at 40 s a sample
   The first per-sample comparator testbench ran 14 transients of 20 us with a 50 ns step ceiling,
   and each one cost about 2.4 s. The first clock edge now comes 0.5 us after the operating point,
   CMP is read 1 us after the second edge, the ceiling is 200 ns and the search spans 0.4 V of
   electrode in nine halvings. A sample takes 16 s on a quiet machine, and the nominal threshold at
   tt moved from -0.008 to -0.020 mV, inside the new bracket of 0.039 mV.

Loop counter lost in the bisection
   The bisection first counted its trials in a ``let`` vector, and the first transient discarded it
   (``vector k is not available``). The loop is now a ``repeat``, and the bracket is kept in ``set``
   variables.

A seed is not a die
   The kit draws each device's mismatch with ``agauss`` as the netlist is read, in instance order,
   so seed N gives other devices in every deck. One extra transistor ahead of the bias cell moved
   the OTA offset of seed 1 from 1.26 to 0.66 mV. The block testbenches and the channel testbench
   share the seeds of samples 1 to 40, but the model can only be compared with the channel over the
   distribution, never sample by sample. The three channels in the channel testbench are three
   different dies of the same sample.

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

Channel testbench past its time limit
   With three extracted arrays the channel testbench takes about 10.5 minutes at a corner on a
   core of its own. Run beside the crossing runs on a loaded machine (a load of 16 to 19 on eight
   cores), every channel run passed the 20 minutes that the testbench was allowed and was stopped.
   The limit is now 40 minutes, which covers a run on a core of its own with a factor of almost
   four, and the crossing and mismatch runs allow 60 minutes because they start many channels at
   once.

Swapped-input fault lost on the rail
   With the bias cell and the real DAC in the TIA testbench, the operating point of the planted
   fault (OTA inputs swapped) fell back to gmin stepping and settled with VOUT at 0.015 V. The
   testbench stopped on its operating-point check, which is a crash and no catch. Nodesets on the
   bias lines and on the DAC's cascode drains let Newton start at the balanced point, and the fault
   now shows -87 to -94 degrees of phase margin at the three corners. The clean figures did not
   move.

Comparator fine ramp centred 5 us early
   The fine ramp was centred on the coarse ramp's value 5 us before the first high decision, and
   the in-place threshold seen on the coarse ramp sits up to 0.15 nA higher than on the fine one.
   At typical_rc_bcs the fine ramp of the loaded copy missed the threshold. It is now centred on
   the first high decision, starts 0.3 nA below it and spans 0.4 nA.

Channel model and its testbenches
---------------------------------

DAC testbench in gmin stepping
   The code sweep of the dac testbench fell back to gmin stepping at most of its 128 points, so a
   run took 80 to 130 s and the 40 mismatch samples were the largest share of CI. Both outputs are
   held at 0.35 V, so a unit carries the same current on either side of its steering pair and every
   code is the sum of its bits. The testbench now solves one operating point a bit, builds every
   code from them, and simulates codes 63 and 127 as they are. dnl.py stops if the sum misses
   either by more than 0.02 LSB (it misses by 0.0001 LSB at tt). A run takes about 20 s, and every
   figure at tt is unchanged.

A seed was not a die across testbenches
   The kit draws each device's mismatch in netlist order, so the block testbenches and the channel
   drew different devices for the same seed, and the model could not be compared with the channel
   sample by sample. Lane 1 (30 nA) now opens the channel testbench, and segnull.spice places bias,
   TIA, VCMF and comparator ahead of the DAC. The lane testbench opens with the same lines, and
   the ota_offset and cmp_offset testbenches place the same four blocks in the same order, so all
   of them draw the channel's 30 nA die. At seeds 1 to 8 cmp_offset gives the same thresholds as
   before, and the lane's OTA offset differs from ota_offset's by a constant 0.10 mV, which is
   Rf times the 20 pA that leaks into IIN at code 0.

VCM source as the DAC's meter
   The lane testbench first took each bit as the change in the current that the VCM source sinks.
   The bits then summed to 0.36 nA more than that current, because VCMF sits 37 uV above VCM and
   about 0.4 nA flows back to VCM through the 92 kohm. Each bit is now the current of its dump-side
   switch at code 0, read from the device, and the testbench checks that the IIN-side switches
   carry no current there.

Code sweep by continuation
   A DC sweep that ramped one bit down as the next ramped up still fell back to gmin stepping at 15
   of its 33 points, because the bit buffers and the steering inverters snap through their
   thresholds. Reading the switch currents at code 0 needs a single operating point.

Threshold search beside the whole DAC
   The comparator threshold in place cost 85 s when it was searched in the lane testbench, because
   every trial simulates the 267 devices of the array. The model takes it from cmp_offset.sp, which
   leaves the DAC out and now draws the same die.

Input-pair fault crashed the threshold search
   With the OTA input pair at minimum size the OTA offset reached 25 mV, and cmp_offset's search,
   fixed at 10 mV either side of zero at VOUT, stopped on its end check. That is a crash and no
   catch. The search is now centred where its two Rf operating points put VOUT on VCMF, and the
   fault shows a residual sigma of 3.8 nA over four samples.

Balanced latch at the first clock edge
   After the search range was centred, two of the 40 cmp_offset samples (36, and 15 with a shunt
   resistance tried as a cure) stopped on 'timestep too small' about 15 ns after the first rising
   edge. The operating point leaves the comparator's SR latch balanced, and its resolution at that
   edge is where the step collapsed. A nodeset now starts the latch in one state. All 40 samples
   and the three corners run, and the threshold sigma is unchanged at 1.06 mV.

Failed analyses passed on
   ngspice goes on after a failed transient, and the command testbenches first looked only for
   lines that begin with "error". The mismatch testbench took a threshold from the broken trial of
   sample 36 as a value. Every line that holds "error", "timestep too small" or "aborted" now
   voids the run.

Testbenches side by side emptied .spiceinit
   The model and mismatch testbenches start the lane and cmp_offset decks (and the model's channel
   reference) in one folder, and each start copied the kit's .spiceinit over the one there. The
   copy empties the file before it writes it, so an ngspice starting in that moment would load no
   device models and stop. No run here was seen to fail this way, but a CI run on another machine
   failed in the spec check without the failing item in the part of its log that was kept. The
   file is now written under another name and renamed, and left alone when it is already the
   kit's. The Makefile also prints what did not pass once more at the end of a failed signoff run.

Out-of-reach records that were not files
   The three attempts on ota_output_floor were written into segnull.toml as sentences, and signoff
   reads each entry of out_of_reach as a file: it printed "there is no file" for the row. Each
   attempt is now a record under doc/attempts/, with the change, the run and its figures.

DAC testbench: an operating point a bit
   One operating point a bit still cost about 1.5 s each, most of it in gmin stepping, so a run
   took 19 s alone and 28 s in CI, and its 43 runs added up to 20 minutes. The drain of bit k's
   IIN-side switch carries that bit at code 127 and only leakage at code 0, so two operating
   points give every bit. The drain terminal current is read, not the channel current: the channel
   current left out the 0.26 pA of gate leakage that a high switch gate adds at IIN, which moved
   the DNL at tt from 0.0036 to 0.0018 LSB and the sum at code 127 by 0.0025 LSB. With the drain
   current every figure at tt is as before, and a run takes 10.5 s alone.

Comparator reads beside two DAC arrays
   The 105 us read test of the comparator testbench ran with the two in-place copies and their DAC
   arrays, though it reads only the static comparator. It is now its own testbench,
   comparator_reads.sp, with the static comparator, its load and its own threshold search, and
   takes 15 s a corner. At tt the static threshold is the same to 0.1 uV, and the decision time
   moved from 13.9985 to 13.9995 ns because the clock no longer drives three comparators.

Comparator threshold sigma simulated twice
   cmp_offset_sigma ran cmp_offset.sp for 40 samples, which the mismatch testbench also runs for
   the same 40 seeds and prints. The row now takes the mismatch testbench's figure, and signoff
   runs each sample once for both rows.

Model time step
   A fixed 50 ns step took 39 s for the 241 baselines of a sweep. The model now solves the pore
   pole and the TIA pole exactly between events (clock edges, code, DONE and baseline changes),
   with a 500 ns tick, and a sweep takes about 2 s at the same residuals.

Rails in place of the linear range
   The model clipped VOUT at the lowest and highest VOUT of the lane's electrode sweep, 0.011 and
   1.088 V at tt. Those are the OTA's rails, where its gain is 30 to 40 dB below mid-range. The
   model now clips at the OTA's linear range, the outputs where its open-loop gain is within 6 dB
   of its value at half the supply, from a testbench at the same corner or sample. The lane's
   electrode sweep keeps only the three points that Rf needs.

Linear range taken in a closed loop
   We first took the gain from a finer electrode sweep of the lane, as the change of VOUT over the
   change of VCM less IIN. In the closed loop Rf loads the output, which cost about 4 dB at
   mid-range, and the floor came out at 0.219 V at tt against the 0.23 to 0.24 V of the ota
   testbench. ``swing.sp`` now holds the OTA of the same die (bias, TIA, VCMF and comparator in
   the channel's order) with its loop open. Its inverting input follows OUT less a swept source,
   and the far end of Rf sits on OUT, so no DC current leaves the output. The sweep of OUT in 5 mV
   steps takes about 1 s and gives a floor of 0.235, 0.194 and 0.288 V at tt, slow_cold and
   fast_hot, each inside the 10 mV step of the ota testbench's walk (0.24, 0.20 and 0.29 V). The
   top is 0.948, 0.897 and 0.969 V.

VOUT held at the floor during the search
   At fast_hot the floor lies only 62 mV below VCM. After the first decision at 60 nA (code 32)
   the model holds VOUT on the floor, 62 mV below VCMF, while the transistors reach 98 mV below it
   at low gain. Both decide the same way, and by the next decision they agree within 0.8 mV. The
   clipped reset at tt shows the same, 115 mV against 147 mV below VCMF before the first decision
   and within 1 mV before the second. The first four decisions absorb this, so it is printed and
   not held (see below).

Decision-by-decision comparison
-------------------------------

The model testbench reads VOUT - VCMF 50 ns before each of the nine rising edges ahead of DONE,
and the code three quarters of a period after each edge, on the channel deck and in the model with
its comparator noise off. The model's VOUT - VCM is moved by VCMF - VCM from the lane.

How much a difference matters is set by the search's redundancy: the steps still to come, the
ninth decision's 1 included, less the step of the decision itself. That is 37 - 32, 21 - 16,
13 - 8 and 9 - 4, so 5 LSB, in the first four decisions, 1 LSB in the fifth, sixth and seventh,
and none in the eighth and ninth. A short Python script of the search with an error fed into one
decision at a time, for baselines every 0.01 LSB over the whole range, gave the same figures. In
the first four decisions the model may differ by a few mV (its single pole against the
transistors' settling after a step of 16 or 32 LSB, and its fixed IIN where the OTA's gain has
fallen near the floor) and by tens of mV where it holds VOUT on the floor. None of that can change
the code, so those figures are only printed. The last four leave 1 LSB or nothing, and in the
eighth and ninth a difference moves the model's decision threshold by as much.

decision_vout holds the last four decisions at 0.5 mV. The LSB at VOUT is smallest at fast_hot
(0.93 nA in 3.4 Mohm, 3.2 mV), where 0.5 mV is 0.16 LSB. It is 0.14 LSB at tt and 0.12 LSB at
slow_cold. The model's final code can then differ from the transistors' only for baselines within
that distance of a threshold, and by one code. 0.5 mV is also the OTA offset sigma of the residual
budget (0.1 nA at tt), its smallest term, and two thirds of the comparator noise that the model
adds at each decision (0.74 mV rms at tt), so within it the model predicts the residual's spread
about as well as its own noise lets it. decision_codes holds the codes after every decision at 1,
30 and 60 nA equal.

Drawn leaves
------------

The OTA, the comparator, the steering, the TIA passives (Rf, Cf and Cin) and the VCMF filter are
drawn by Magic scripts in ``layout/``, each signed off by its own configuration with one row, and
the channel configurations simulate their C-only extractions. The bias cell is still a schematic.
The layout hazards that the checks found are in the design review; the notes below are the
failures met on the way.

rhigh bars marked one by one
   Marking nSD and EXTBlock over each rhigh bar left gaps of 0.12 um between the bars of Rf and of
   VCMF's resistor, under the 0.31 um EXTBlock space (EXTB.b). Marking the pSD region over all the
   bars instead broke the contact space of the comparator's resistors (Rhi.d). One script now grows
   every rhigh's poly by 0.18 um in the top cell and closes gaps under 0.32 um, and all three cells
   pass.

OTA's bandwidth lost on MIRB
   The first extraction gave 13.15 MHz of GBW at slow_cold against 13.99 MHz on the schematic. The
   cascodes' drains sat on the ends of their islands, so MIRB, the node where capacitance costs the
   most GBW, carried the wiring between them. The drains are now the shared middle strips, and GBW
   is 13.41 MHz.

Folding nodes 1.2 fF apart
   An ABBA pattern of the cascodes left two FOLDL strips facing open field, and the VBN riser ran
   over a FOLDL strip, so FOLDL carried 38.5 fF and FOLDR 37.3 fF. The cascodes now alternate and
   the riser moved, which leaves 39.39 and 39.49 fF. Two islands of different rows had shared a
   name on the way, and the script's own track-spacing check caught the riser that it moved.

Clock coupling into the latch
   In the first comparator drawing CLKB ran beside one latch output only, and the reset gates
   crossed one output track. The two outputs then differed by 1.3 fF to CLKB, and after a first
   mend by 0.046 fF, which still moved the extracted threshold by 0.3 to 0.4 mV: every decision at
   0.2 and 0.3 mV went wrong while the rows at 0.5 mV passed. CLKB now runs between the two output
   tracks and the reset gates cross both.

Steering switches read by name
   The dac and lane testbenches read each bit from a steering switch named as in the schematic,
   and the extraction numbers its devices afresh, so the dac testbench stopped on 'no such device'.
   The dac testbench now reads each bit as the sink at its own code less the sink at code 0, eight
   operating points in place of two, with the same figures on the schematic. The lane is run by
   ``benches/command.py``, which finds each switch by the nets it joins. The kit's model gave the
   half unit's switch, whose drain the extraction puts on YH, the same positive channel current as
   the others, so the first cut's sign turn made the half unit negative; the lane now takes each
   switch's magnitude.

Input-pair fault on the schematic
   The planted fault shrank the input pair in the OTA's schematic only. Once the channel simulated
   the extraction, the fault changed nothing that was simulated. The patch now also draws the
   one-finger pair in ``layout/ota.tcl``, with the generator's wider contact diffusion under
   0.3 um in the island helpers, and the fault builds the GDS with the netlist.

Steering leakage below the solver's resolution
   The steering's leakage into IIN at code 0 reads 0.036 pA at tt and 0.28 pA at fast_hot on the
   extraction, in steps of 7.1 fA that do not move with gmin or abstol, so the slow_cold figure
   (0.007 pA) sits on that step. The row's 10 pA limit is far above it.

Faults on the schematics only
   Two planted faults, the half unit's swapped DONE and the minimum input pair, patched only the
   schematics of cells that the channel now simulates extracted, so they changed nothing that was
   simulated. Both patches now draw the same fault in the layout script, and their build makes the
   GDS with the netlist. The swapped OTA inputs latched VOUT to a rail in the tia testbench's
   operating point at slow_cold, where the testbench stopped with an error and gave no figure; a
   latched loop now prints margins of -180 degrees.

Latch left balanced in the tia testbench
   The first CI run with the extracted leaves took 10.6 minutes for the tia testbench at slow_cold.
   The comparators' SR latches started balanced, the matrix was singular at xcmp.q, and each of the
   60 AC analyses' operating points fell back to gmin stepping. A nodeset starts each latch in one
   state, and the run takes 2.2 minutes with the same figures.

Rf's pole above 1/(2 pi Rf Cf)
   The pole from FB to IIN is 115.8 kHz at tt on the schematic where 5.0 Mohm and 300 fF give
   106 kHz, because rhigh's own distributed capacitance acts as about 25 fF less of Cf. The
   extraction moves the pole by under 1%.

Logic flow
----------

Falling-edge registers
   Every register of segnull_sar runs on the falling edge, and sg13g2_stdcell has no falling-edge
   flip-flop, so synthesis puts an inverter ahead of each clock pin. The port delays in the SDC take
   the mean clock arrival of the built tree, at the slow corner when two are loaded.

Run time
--------

The times below are each run's wall time inside a CI run on a clean clone (8 cores, up to eight
runs sharing them, with nothing else on the machine), read from the run folders: 975d4d2, 5a3e2d6,
35dcc7e, the first with the DAC reference of 256 unit rows in every extracted array (779
devices in place of 267), and 0e8bdb1, the first with every leaf but the bias cell extracted. The
0e8bdb1 times are read from the files' times in the run folders. A run on a lightly loaded machine
takes 20 to 35% less.

.. list-table::
   :header-rows: 1

   * - Run
     - 975d4d2
     - 5a3e2d6
     - 35dcc7e
     - 0e8bdb1
     - Budget
   * - channel, one corner, three lanes
     - 14 min
     - 10.6 to 11.1 min
     - 8.2 to 12.4 min
     - 12.8 to 14.0 min
     - 10 min
   * - model, one corner (channel copy, lane, cmp_offset, swing; at tt also the case deck)
     - 9 min
     - 7.8 to 8.7 min
     - 8.0 to 9.8 min
     - 11.3 to 11.7 min
     - 6 min
   * - comparator, one corner
     - 7 min
     - 4.5 to 4.9 min
     - 4.8 to 5.2 min
     - 6.9 to 7.6 min
     - 4 min
   * - mismatch, 40 samples (and again in the residual_sigma fault)
     - about 27 min
     - 20.2 min
     - 15.0 min
     - 24.7 min (27.0 in the fault)
     - 20 min
   * - dac, 3 corners and 40 samples
     - 7 min
     - 6.9 min
     - 1.8 min
     - 4.4 min
     - 7 min
   * - ota, startup, noise, tia, comparator_reads, one corner
     - 2, 1.7, 0.5, 0.2, 0.3 min
     - 0.8 to 2.5, 1.9 to 2.1, 0.5 to 0.7, 1.6, 0.4 min
     - 0.3 to 3.0, 1.1 to 1.4, 0.5 to 0.7, 1.4 to 1.5, 0.1 min
     - 0.5 to 5.0, 2.2 to 2.6, 1.2 to 1.6, 2.3 to 2.5, 0.2 min
     - tia with the pore sweep about 4 min
   * - dac_ref, one corner
     - 
     - 
     - 0.3 min
     - 0.6 to 0.9 min
     - 
   * - DRC, LVS and extraction of the DAC array, with its row
     - about 3 min
     - 3.1 min
     - 2.5 min
     - about 3 min, with the gradient row and its fault
     - 3 min
   * - faults of segnull.toml
     - 7 min
     - 5.5 min
     - 7.8 min
     - 14.1 min
     - 
   * - whole CI on 8 cores
     - 30 min 43 s, 163 CPU-min
     - 22 min 20 s, 146.5 CPU-min
     - 23 min 14 s, 124.9 CPU-min
     - 36 min 46 s, 189.4 CPU-min
     - 30 min, 150 CPU-min

The CI run of a931bd9, with the same circuits and testbenches as 35dcc7e, took 25 min 38 s and
142.5 CPU-minutes on the same machine.

The run of 0e8bdb1 is over the budget by 39 CPU-minutes and almost 7 minutes of wall time. An
earlier run of the same netlists, whose tia testbench still fell back to gmin stepping at
slow_cold, took 31 min 36 s and 166.6 CPU-minutes, with the channel, model and comparator about
20% quicker than in the run of 0e8bdb1 and nothing else on the machine in either run. The drawn
leaves cost little in the channel itself: at tt, with the OTA still a schematic, the channel ran
in 8.3 CPU-minutes with the other four leaves extracted and 12.6 with their schematics, side by
side on a loaded machine. The five leaf configurations take about 20 CPU-seconds each, and the
gradient testbench and its fault about 1.5 CPU-minutes. The cut that brings CI back into its budget
is not made yet.

Before the cuts of this landing (operating-point guesses, the ota testbench on the sparse solver,
the shorter start-up and channel runs, the lane's pore altered in place, and one deck at a time in
the model and mismatch testbenches), CI runs of the reference of unit rows took 33 min 30 s and 211
CPU-minutes on the machine that submits, and 35 min 47 s and 217 CPU-minutes here; one rehearsal
between the cuts took 29 min 22 s and 158.1 CPU-minutes. The channel and model are above their
budgets at tt, where the last part of the run is the costliest (see "A period of settling that
nothing read").

At 5a3e2d6, three earlier CI runs of that change, between the cuts below, took 149.0, 150.2 and 151.2
CPU-minutes, and the same testbenches took up to 10% more or less wall time from one run to the
next, as they overlapped differently. The channel, model and comparator still sit above their
budgets; the channel and model are most of the time of a corner, and the next cuts there would
shorten what a figure reads.

The tia testbench's loop gain now starts at 1 kHz in place of 100 Hz. On the same 20 points a
decade the grid above 1 kHz is unchanged, and every figure at tt stayed within 0.01 kHz and
0.001 degree.

Channel testbench ran past its last figure
   The blockade came at 170 us and the gain was read 20 to 40 us after it, so the run went on for
   28 us that no figure used. The residual, the supply current and the clock spur are now read over
   the one clock period that follows DONE by a period (140 to 150 us), which averages the spur as
   well as two periods did. The blockade comes at 152 us, the gain is read over one period before
   it and one period 20 us after it, and the run stops at 183 us instead of 220 us. A first cut
   stopped exactly where the last window ended, 50 ns past the run, and the post script refused it,
   so the stop carries one microsecond of margin.

Sparse solver on the large transients
   The channel, comparator and OTA testbenches hold one to three DAC arrays with their 267
   devices each. With KLU in place of SPARSE the channel testbench at tt took 8.1 minutes against
   9.5, and the OTA testbench 1.5 minutes against 2.3, with the same figures to four digits
   (residual_30 0.01154 against 0.01153 nA). The startup testbench lost its operating point with
   KLU and keeps SPARSE. No testbench that runs .noise uses KLU, because it breaks that analysis.

Comparator ramps longer than the threshold needed
   Both ramps ran 20 cycles, and at tt the coarse one flipped at cycle 10 and the fine one at cycle
   9 or 10. The coarse ramp now starts 0.6 nA (4 mV on the static comparator) above the threshold
   and runs 8 cycles. Started 0.75 nA above, it flipped at cycle 5 at the three corners, so it now
   leaves three cycles either side of the flip. A fine ramp of 16 cycles flipped at cycle 7 to 12
   over the three corners, which left three cycles at slow_cold, so it runs 18.
   The in-place thresholds at tt moved by 0.0013 mV and the kickback by 0.0002 nA, and the
   testbench takes about 4 minutes in place of 5.9.

Model testbench's channel past its figures
   The model testbench's own channel run stopped at 165 us to read the transistor residual over
   two periods after DONE. It now reads it over one period, which averages the clock spur just as
   well, and stops at 153 us. model_agreement at tt stayed at 0.0027 nA.

Output floor walked from 0.4 V
   The OTA testbench walked its output down from 0.4 V in 10 mV steps, and each operating point of
   the walk falls back to gmin stepping. The floors lie at 0.20 to 0.29 V, and the walk now starts
   at VCM (0.35 V) on the same 10 mV grid, five operating points fewer, with the same floor.

Start-up observed for 400 us
   Each case of the startup testbench ran 400 us past the end of its ramp, while the slowest case
   settles in under 8 us and the creep check reads the last 100 us. Each now runs 300 us, which still
   covers the 200 us row with the creep check after it, and ready_us is unchanged at slow_cold
   (7.69 us) and fast_hot (5.59 us).

Input-pair fault stopped on 'timestep too small'
   With the OTA input pair at minimum size, one threshold trial of cmp_offset for sample 35 stopped on
   'timestep too small' 14 ns after a clock edge, with the trouble at VOUT, so the fault gave no
   figure and was not caught. With abstol at 0.5 pA in place of 1 pA the trial runs and the sample's
   threshold is 1.19 mV. Samples 1, 35 and 36 without the fault moved by under 0.00001 mV, and a
   trial takes about 13% longer. chgtol at 1e-16 C also cured it, at twice the time.
