Segnull current-input channel
=============================

Segnull is the current-input channel of a solid-state nanopore reader on IHP SG13G2 with 1.2 V
sg13_lv devices. A resistive-feedback TIA holds the pore's summing node at VCM and turns the pore
current into VOUT with a 5 Mohm feedback resistor. After reset an on-chip successive-approximation
search finds the pore's steady baseline and cancels it with a 7-bit current-sink DAC, so only the
residual and the blockade events pass through the feedback resistor and VOUT keeps its swing for
the events.

Features
--------

- Baselines from 1 to 60 nA cancelled within 0.4 nA on transistors at every corner, in 11 clock
  periods at 100 kHz after RST_N rises.
- 5 Mohm transimpedance of rhigh (3.4 to 6.5 Mohm over the corners), closed-loop bandwidth of
  85 kHz and more with the 10 pF pore model.
- Stable with at least 70 degrees of phase margin for pores with 0 to 100 kohm of series
  resistance and 5 to 15 pF, with up to 1 pF on VOUT.
- 7-bit DAC of 127 unit sinks in weak inversion and a half-LSB unit, steered between IIN and VCM
  and never switched off, in a drawn common-centroid array. Its LSB is a ratio of counts: 256
  reference rows of the same unit in the same column, held by a loop in the bias cell.
- Search steps of 32, 16, 8, 4, 4, 2, 1, 1 with 5 LSB of redundancy, so a decision taken on an
  unsettled TIA is corrected later.
- StrongARM comparator whose reference input sees the same impedance as VOUT, so the kickback of
  its input pair cancels.
- About 49 uA from a single 1.08 to 1.32 V supply, and a self-biased bias cell with start-up.
- Search logic in synthesisable SystemVerilog, routed on sg13g2_stdcell.

Block diagram
-------------

::

   pore (testbench)
   VCM+0.1V --Rs--[ Rpore || 10 pF ]--+------------------------- IIN
                                      |
            +---------- Rf (rhigh) ---+
            +---------- Cf (cmim) ----+
            |                         |
            |       +---------+       |
   VOUT ----+-------| OTA    -|-------+
            |       |        +|----- VCM
            |       +---------+       |
            |                         +----> DAC: 127 steered unit sinks,
            |       +---------+                half-LSB unit while searching
            +-------|+  CMP   |                        ^
   VCMF ------------|-        |--- CMP ---+            | B[6:0], DONE
   (VCM, 92 k, cmim) +--------+           v            |
                         ^ CLK      [ segnull_sar ]----+
                                      ^ CLK, RST_N
   bias: beta multiplier on rppd with start-up -> OTA reference, NCAS
         VGS/rppd feed -> REFD (256 reference rows' drains), REFD to VCM through 4 Mohm
         class-AB driver, REFD against VCM -> NBIAS (the units' and rows' gate line)

Ports
-----

The IP is the analog channel, segnull, and its search logic, segnull_sar. The code and DONE pass
from the logic to the channel through kit buffer cells.

.. list-table:: segnull
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Description
   * - IIN
     - inout
     - Summing node, to the pore electrode. Held at VCM plus the OTA offset.
   * - VOUT
     - output
     - TIA output, near VCM once calibrated. Events move it upward. External load at most 1 pF.
   * - VCM
     - input
     - 0.35 V reference. It sources the dumped DAC current, up to 0.12 uA at fast_hot.
   * - CLK
     - input
     - 100 kHz. The comparator decides on the rising edge.
   * - CMP
     - output
     - Comparator decision, high when VOUT is above VCMF, held through the low phase of CLK.
   * - B[6:0]
     - input
     - DAC code, B6 the MSB.
   * - DONE
     - input
     - High once the search has ended. It steers the half-LSB unit away from IIN.
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V.

.. list-table:: segnull_sar
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 100 kHz. Every register moves on the falling edge.
   * - rst_n
     - input
     - Active low, asserted asynchronously. Its release passes a two-flop synchroniser.
   * - cmp
     - input
     - CMP of the channel.
   * - code[6:0]
     - output
     - DAC code, 64 while in reset.
   * - done
     - output
     - Rises with the last update of the search and stays high until the next reset.

Operating sequence
------------------

Reset
   While RST_N is low the code is held at 64 and the half-LSB unit sinks from IIN beside it. With
   baselines up to 60 nA VOUT stays above the OTA's output floor at every corner, and the TIA
   settles before the first decision. After power-up the bias cell and the DAC's full scale are
   within 1% of their final values within 140 us at every corner (the gate-line loop's crossover is
   lowest at fast_hot), and the reader holds RST_N low for at least 200 us after the supply
   settles.

Search
   The comparator decides on every rising edge of CLK. The logic reads CMP on the falling edge,
   subtracts the step when CMP is high (the DAC sinks more than the pore supplies) and adds it when
   CMP is low, so the TIA has half a period to settle before the next decision. Eight decisions
   take the steps 32, 16, 8, 4, 4, 2, 1, 1, and a ninth adds 1 when CMP is low.

DONE
   DONE rises with the ninth update, at most 11 periods after RST_N rises, and steers the half-LSB
   unit to VCM. The search compared at the code plus one half, so the final residual is centred on
   zero within half an LSB and the offsets. The code is then held until the next reset.

Events
   A blockade lowers the pore current and VOUT moves up by the transimpedance times the step
   (about 0.5 V of swing is free above VCM). The code does not move after DONE, so a baseline that
   drifts is followed by asserting RST_N again.

Integration notes
-----------------

- The TIA is stable for a pore with 0 to 100 kohm of series resistance and 5 to 15 pF of membrane
  and electrode capacitance, with 0 to 1 pF on VOUT. Over that range the phase margin is at least 70
  degrees, the bandwidth at least 65.9 kHz, and a 1 nA step overshoots by less than 0.05%. A series
  resistance cuts the pore's capacitance off from IIN near the loop's crossover, so IIN carries 0.5
  pF of cmim to VSS inside the IP. A pore outside that range has not been simulated.
- VOUT drives at most 1 pF outside the IP. The comparator and the VCMF network are inside, and the
  VCMF capacitor equals the VOUT load that the kickback cancellation assumes.
- The LSB is the bias cell's VGS-over-rppd feed divided by 256 reference rows of the unit's own
  device, so it follows rppd and the corners: 0.750 nA at tt, 0.723 at slow_cold and 0.780 at
  fast_hot. The gate-line loop holds REFD -2.3, -10.5 and +17.7 mV from VCM at tt, slow_cold and
  fast_hot, so up to about 1.7% of the feed returns to VCM through 4 Mohm, a gain error that the
  search takes out. While the line charges at start-up the feed's current reaches VCM through the
  clamp on REFD, about 0.2 uA (dac_ref and startup testbenches, E).
- VCM must source the dumped DAC current (at most 0.12 uA at fast_hot) and about 0.4 nA that returns
  from VCMF. Its source impedance should stay below a few kohm, because the OTA's positive input and
  the VCMF reference both sit on it.
- RST_N must stay low until the bias and the DAC's gate line have settled (within 1% 140 us after a
  10 us supply ramp or from a dead core at fast_hot, 69 to 79 us at the other corners)
  and the pore's membrane capacitance has charged. A reset asserted in the middle of a search
  restarts it from code 64.
- The residual left after the search is at most a few tenths of a nanoampere at the three corners on
  transistors, where the devices are silent. With the comparator's decision noise (VOUT's noise at
  the comparator over the TIA's bandwidth, 0.74 mV rms at tt) a last decision near a threshold is
  random, and the model's sweep over 0 to 60 nA reaches 0.75, 0.67 and 0.87 nA at tt, slow_cold and
  fast_hot (``make sweep`` at commit 4baff48), about 1.1 LSB at fast_hot.
- After DONE the comparator keeps its clock, and its kickback leaves a 100 kHz spur on VOUT while
  events are measured: at most 10.6 mV peak to peak and 0.53 mV rms (0.38 mV at the clock frequency)
  over the three corners, which is 157 pA rms referred to IIN through the gain (channel testbench of
  the CI run, E). The spur lies above the 50 kHz event band, and a reader that samples VOUT filters
  it or samples in step with CLK.
- VCM and the electrode's source sit on both sides of the pore's capacitance, so noise on their
  difference reaches IIN. Over 100 Hz to 50 kHz, 1 nV/rtHz of white noise there gives 0.48 to 0.49
  pA rms at IIN. What the 50 pA row leaves is 67, 70 and 59 nV/rtHz at tt, slow_cold and fast_hot.
  Under the 40 pA stretch none is left at fast_hot, where the channel's own noise is 40.8 pA (noise
  testbench, L, with VCM as the noise input).
- A blockade event that falls on the last decisions of a search is taken for part of the baseline,
  which the redundancy of the early steps cannot absorb. Pore case d of ``make crossings`` puts a 3
  nA event on the eighth and ninth decisions: at tt every lane ends about two codes low, and over
  the three corners the residuals are 0.56 to 2.26 nA once the event has passed (E, commit
  9f1dc76). A calibration that an event crosses is repeated by asserting RST_N again.

Electrical characteristics
--------------------------

Minimum and maximum are taken over the corners tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C,
res and cap at wcs) and fast_hot (ff, 1.32 V, 70 C, res and cap at bcs), and typical is tt. Unless
a row says otherwise the figures come from the CI run of commit a931bd9 on a clean clone, and the
source column names the testbench and the netlist:

- E: schematic with the extracted (C-only) DAC unit array and its 256 reference rows.
- C: a testbench of the same CI run that holds no DAC, so every block in it is a schematic.
- M: the real-number model, fed by the lane testbench (E) and the cmp_offset and swing testbenches
  (C) at the same corner or sample. The sweep is ``make sweep`` at commit 4baff48, which has the
  same circuits.
- L: the CI run of commit a867177 on a clean clone, with the extracted (C-only) DAC unit array, OTA,
  comparator, steering switches, TIA passives and VCMF filter, and the bias cell as a schematic.

The pore range is every combination of Rs of 0, 5, 20, 50 and 100 kohm, 5, 10 and 15 pF and 0 and
1 pF on VOUT. Its phase margin is the worst at any crossing of 0 dB, and its worst case is 100
kohm, 15 pF and no load at every corner. The step overshoot is printed and not held by a row.

ngspice has no periodic noise analysis, so every noise figure is a static .noise estimate with the
comparator held in its reset phase. Each is a total over 100 Hz to 50 kHz on a 100 Hz grid.

.. list-table::
   :header-rows: 1
   :widths: 18 24 14 7 7 7 7 16

   * - Parameter
     - Conditions
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Residual after calibration
     - 1 nA baseline
     - -4 to 4 (stretch -2 to 2)
     - 0.27
     - 0.27
     - 0.29
     - nA
     - channel, E
   * - 
     - 30 nA baseline
     - -4 to 4 (stretch -2 to 2)
     - -0.13
     - -0.13
     - 0.28
     - nA
     - channel, E
   * - 
     - 60 nA baseline
     - -4 to 4 (stretch -2 to 2)
     - -0.28
     - -0.28
     - 0.46
     - nA
     - channel, E
   * - 
     - 0 to 60 nA every 0.25 nA, worst, with decision noise
     - -4 to 4
     - 0.67
     - 0.75
     - 0.87
     - nA
     - sweep, M (make sweep, 4baff48)
   * - Residual sigma
     - 30 nA, 40 samples at tt
     - at most 1.2
     - 
     - 0.34
     - 
     - nA
     - mismatch, M fed by E
   * - Clocks from RST_N rising to DONE
     - worst of 1, 30, 60 nA
     - at most 12
     - 11
     - 11
     - 11
     - clocks
     - channel, E
   * - Event gain
     - 6 nA step at 60 nA
     - 3.0 to 7.5 (tt 4.5 to 5.5)
     - 3.36
     - 4.94
     - 6.53
     - Mohm
     - channel, E
   * - Supply current
     - after calibration, tt
     - at most 80
     - 
     - 48.8
     - 
     - uA
     - channel, E
   * - DAC DNL
     - 128 codes
     - at most 0.5
     - 0.0003
     - 0.0034
     - 0.0388
     - LSB
     - dac, E
   * - 
     - 128 codes, 40 samples at tt, worst
     - at most 0.5
     - 
     - 0.31
     - 
     - LSB
     - dac, E
   * - DAC full scale
     - code 127
     - at least 60
     - 91.8
     - 95.3
     - 99.0
     - nA
     - dac, E
   * - DAC LSB
     - end points
     - 0.735 to 0.765 at tt
     - 0.7226
     - 0.7503
     - 0.7799
     - nA
     - dac, E
   * - Half unit
     - code 64, DONE low
     - 0.4 to 0.6
     - 0.486
     - 0.496
     - 0.499
     - LSB
     - dac, E
   * - Gate-line loop phase margin
     - worst of the line as drawn, 35 pF more and scaled to 60 pF
     - at least 55
     - 61.2
     - 67.9
     - 74.9
     - deg
     - dac_ref, E
   * - Gate-line loop crossover
     - line as drawn (109 to 136 pF)
     - 
     - 2.8
     - 4.2
     - 5.7
     - kHz
     - dac_ref, E
   * - Bandwidth
     - 10 pF pore model
     - at least 50
     - 85.0
     - 126.2
     - 207.9
     - kHz
     - tia, E
   * - 
     - pore range, worst
     - at least 50
     - 65.9
     - 94.6
     - 148.6
     - kHz
     - tia, E
   * - Phase margin
     - 10 pF pore model, 0 and 1 pF load
     - at least 55
     - 85.0
     - 90.3
     - 91.7
     - deg
     - tia, E
   * - 
     - pore range, worst crossing
     - at least 55
     - 70.3
     - 70.6
     - 75.8
     - deg
     - tia, E
   * - Step overshoot
     - 1 nA, 10 ns edge, at the worst margin
     - 
     - 0.006
     - 0.040
     - 0.040
     - %
     - tia, E
   * - Input-referred noise
     - 100 Hz to 50 kHz, 60 nA cancelled, static .noise
     - at most 50 (stretch 40, missed at fast_hot)
     - 37.0
     - 38.1
     - 40.8
     - pA rms
     - noise, L
   * - Rf noise over 4kT/R
     - a lone copy of Rf, against sqrt(4kT/R x 49.9 kHz)
     - 0.99 to 1.01
     - 1.0004
     - 1.0007
     - 1.0011
     - 
     - noise, L
   * - Start-up
     - 10 us and 1 ms ramps, dead-state start
     - at most 200
     - 68.8
     - 79.2
     - 139.7
     - us
     - startup, E
   * - OTA output floor
     - gain within 6 dB of mid-range
     - at most 0.15 (pending)
     - 0.20
     - 0.24
     - 0.29
     - V
     - ota, E
   * - Reset margin
     - VOUT at reset with 60 nA less the floor
     - at least 0.02
     - 0.030
     - 0.056
     - 0.066
     - V
     - ota, E
   * - OTA offset sigma
     - in the TIA, 40 samples at tt
     - at most 1
     - 
     - 0.73
     - 
     - mV
     - ota_offset, C
   * - Comparator decision
     - 0.5 mV overdrive
     - at most 200
     - 13.0
     - 14.0
     - 17.0
     - ns
     - comparator_reads, C
   * - Comparator read errors
     - 1 ns, 2.5 us, 4.9 us into the low phase
     - 0
     - 0
     - 0
     - 0
     - 
     - comparator_reads, C
   * - Comparator kickback
     - in place against static, referred to IIN
     - at most 0.2
     - 0.004
     - 0.004
     - 0.028
     - nA
     - comparator, E
   * - Comparator threshold sigma
     - in place, 40 samples at tt
     - at most 2
     - 
     - 0.98
     - 
     - mV
     - mismatch (cmp_offset.sp), C
   * - First code
     - 30 nA
     - 32
     - 32
     - 32
     - 32
     - 
     - channel, E
   * - 
     - 60 nA, tt and slow_cold
     - 96
     - 96
     - 96
     - 96
     - 
     - channel, E
   * - Model agreement
     - worst of 1, 30, 60 nA
     - at most 0.75
     - 0.0054
     - 0.0054
     - 0.0105
     - nA
     - model, M against E
   * - Model decisions
     - codes after each decision that differ, 1, 30, 60 nA
     - 0
     - 0
     - 0
     - 0
     - 
     - model, M against E
   * - 
     - VOUT - VCMF before the last four decisions, worst difference
     - at most 0.5
     - 0.08
     - 0.30
     - 0.30
     - mV
     - model, M against E
   * - Clock spur on VOUT after DONE
     - peak to peak
     - 
     - 4.15
     - 6.09
     - 10.60
     - mV
     - channel, E
   * - 
     - referred to IIN, rms
     - 
     - 63
     - 82
     - 157
     - pA
     - channel, E
   * - VCM noise allowance
     - white, on VCM against the electrode, left under 50 pA
     - 
     - 59.3
     - 67.3
     - 70.0
     - nV/rtHz
     - noise, L
   * - Logic testbench failures
     - 1601 cases
     - 0
     - 
     - 0
     - 
     - 
     - logic, Icarus
   * - Unknown outputs after reset
     - 200 searches
     - 0
     - 
     - 0
     - 
     - 
     - logic, Icarus
   * - Setup slack
     - slow / fast Liberty, 5% derate
     - at least 0
     - 
     - 99.134 / 99.524
     - 
     - ns
     - flow, routed
   * - Hold slack
     - slow / fast Liberty, 5% derate
     - at least 0
     - 
     - 0.391 / 0.134
     - 
     - ns
     - flow, routed
   * - Route violations
     - detailed route
     - 0
     - 
     - 0
     - 
     - 
     - flow, routed

Drawn leaves
------------

Every analog leaf but the bias cell is drawn by a Magic script and signed off by a configuration of
its own, with DRC in the kit's KLayout deck, LVS, C-only extraction and one row on the leaf alone,
from its extraction. The figures below come from the CI run of commit 0e8bdb1 (extracted).

.. list-table::
   :header-rows: 1

   * - Leaf
     - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Area (um2)
   * - ota
     - GBW into the TIA's load (MHz)
     - at least 12
     - 18.4
     - 13.4
     - 23.5
     - 3441
   * - comparator
     - decision time at 0.5 mV (ns)
     - at most 200
     - 14.3
     - 18.4
     - 13.3
     - 3378
   * - dac_steer
     - leakage into IIN at code 0 (pA)
     - at most 10
     - 0.036
     - 0.007
     - 0.284
     - 274
   * - tia_passives
     - pole of Rf and Cf (kHz)
     - 70 to 210
     - 115.3
     - 78.3
     - 190.6
     - 4617
   * - vcmf
     - VCM to VCMF corner (MHz)
     - 0.40 to 1.13
     - 0.639
     - 0.446
     - 1.025
     - 1140
   * - dac_array
     - array DNL (LSB)
     - at most 0.5
     - 0.0001
     - 0.0001
     - 0.0001
     - 117624
   * - dac_array
     - array DNL under 1 K gradients, tt (LSB)
     - at most 0.5
     - 0.0137
     - 
     - 
     - 117624

The channel's rows on these extractions, with the bias cell as a schematic, are in the README's
results from the same run. Every row that is met on the schematics stays met there.

Open items
----------

These stand in ``signoff/pending`` with their reasons:

- The OTA's output floor is 0.20 to 0.29 V against the 0.15 V it was sized for. The headroom that
  it protects is held by the reset margin row above.
- At the corner crossing of tt with res and cap at wcs, outside the locked corners, the reset margin
  is 6.9 mV against 20 mV (ota testbench, schematic with the extracted DAC); at ss, 1.32 V, 0 C it
  is 32 mV. A first code a little above 64 would mend it at its cause, but it changes the locked
  first-code rows (32 at 30 nA, 96 at 60 nA) and the condition of the reset margin row (code 64
  and the half unit), so it is not built.
- The bias cell is not drawn yet. Every other analog leaf is drawn and extracted (see Drawn
  leaves), and the electrical table above is from the run before they were, but for its rows
  marked L.
- The corner crossings, the pore cases, the channel over mismatch and the model's decision cases
  were rerun on commit 9b71712, with the DAC reference of unit rows and the other leaves as
  schematics (doc/crossings.rst, doc/model_decisions.rst). They are to be rerun on the extracted
  leaves.

Typical curves
--------------

The curves are drawn by ``doc/plots.py`` (``make plots``) from the testbenches' own outputs of the
CI run of commit 35dcc7e, and the sweep from ``doc/model_sweep.csv``. Each plot names its source
in its title.

.. figure:: residual_sweep.png

   Residual after calibration against baseline, every 0.25 nA from 0 to 60 nA at the three
   corners (model, ``make sweep`` at commit 4baff48). The model's comparator carries 0.75 mV rms
   of noise, so a baseline whose last comparison lies within the noise can end one code off.

.. figure:: transimpedance.png

   Closed-loop transimpedance against frequency with the 10 pF pore model (schematic, extracted
   DAC array).

.. figure:: noise_density.png

   Input-referred noise density with 60 nA cancelled (schematic, extracted DAC array, static
   .noise estimate with the comparator in its reset phase).

.. figure:: dac_linearity.png

   DNL and INL of the DAC against code (extracted unit array, schematic steering and bias).

.. figure:: calibration.png

   Calibration of the three lanes at tt: VOUT, the code and DONE after RST_N rises (schematic
   channel with the extracted DAC array).

.. figure:: layout_dac_array.png

   The DAC unit array with its 256 reference rows, 189.3 by 621.5 um (drawn layout).

.. figure:: layout_ota.png

   The OTA (drawn layout).

.. figure:: layout_comparator.png

   The comparator (drawn layout).

.. figure:: layout_dac_steer.png

   The DAC's steering switches, one slice a bit under the array's buses (drawn layout).

.. figure:: layout_tia_passives.png

   The TIA's feedback resistor, feedback capacitor and input capacitor (drawn layout).

.. figure:: layout_vcmf.png

   The comparator's reference filter (drawn layout).

.. figure:: layout_segnull_sar.png

   The search logic routed on sg13g2_stdcell, 102 by 102 um (drawn layout from the flow).

Versions
--------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Tool or kit
     - Version
   * - ngspice
     - 45
   * - Magic
     - 8.3.629
   * - Netgen
     - 1.5.321
   * - KLayout
     - 0.30.8
   * - OpenROAD
     - 26Q2, with the flow under $FLOW_HOME (no release number is recorded with it)
   * - Yosys
     - 0.69+post
   * - Icarus Verilog
     - 13.0
   * - IHP SG13G2
     - latest changelog entry "[Unreleased] - 2024-10-14"; the kit carries no release number
   * - signoff
     - 1.6c
