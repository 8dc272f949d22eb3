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

- Baselines from 1 to 60 nA cancelled within 4 nA at every corner, in 11 clock periods at 100 kHz
  after RST_N rises.
- 5 Mohm transimpedance of rhigh (3.4 to 6.5 Mohm over the corners), closed-loop bandwidth of
  85 kHz and more with the 10 pF pore model.
- 7-bit DAC of 127 unit sinks in weak inversion and a half-LSB unit, steered between IIN and VCM
  and never switched off, in a drawn common-centroid array.
- Search steps of 32, 16, 8, 4, 4, 2, 1, 1 with 5 LSB of redundancy, so a decision taken on an
  unsettled TIA is corrected later.
- StrongARM comparator whose reference input sees the same impedance as VOUT, so the kickback of
  its input pair cancels.
- About 46 uA from a single 1.08 to 1.32 V supply, and a self-biased bias cell with start-up.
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
   bias: beta multiplier on rppd with start-up, degenerated PMOS mirrors -> OTA, NBIAS, NCAS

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
   While RST_N is low the code is held at 64 and the half-LSB unit sinks from IIN beside it. VOUT
   stays in range for baselines up to the DAC's full scale less half of it, and the TIA settles
   before the first decision. After power-up the bias cell and the DAC's full scale are within 1%
   of their final values in under 8 us at every corner, and the reader holds RST_N low for at
   least 200 us after the supply settles.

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

- VOUT drives at most 1 pF outside the IP. The comparator and the VCMF network are inside, and
  the VCMF capacitor equals the VOUT load that the kickback cancellation assumes.
- VCM must source the dumped DAC current (at most 0.12 uA at fast_hot) and about 0.4 nA that
  returns from VCMF. Its source impedance should stay below a few kohm, because the OTA's
  positive input and the VCMF reference both sit on it.
- RST_N must stay low until the bias has started (under 8 us after the supply ramp at every
  corner) and the pore's membrane capacitance has charged. A reset asserted in the middle of a
  search restarts it from code 64.
- The residual left after the search is at most a few tenths of a nanoampere at the three corners
  on transistors. The model's sweep shows where in the 0 to 60 nA range it is largest.
