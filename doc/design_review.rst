Design review
=============

The plan was reviewed before any circuit was drawn, and a second reading of the plan against the
specification followed. Each case below was worked by hand or with a short script, then fixed in
the plan or in the design. The last column names the test or run in this repository that covers it.

.. list-table::
   :header-rows: 1
   :widths: 22 30 10 22 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Search direction
     - The residual was defined as Idac - Ipore, so the first steps at 30 nA ran 64, 96, 112 and
       clamped at 127.
     - blocks every residual row
     - The residual is Ipore - Idac. CMP high (VOUT above VCMF) means the DAC sinks too much, so
       the step is subtracted.
     - ``channel`` prints the code after the first decision (``first_code_30`` must be 32,
       ``first_code_60`` must be 96).
   * - Latch type
     - A PMOS StrongARM resets both outputs low, which is the forbidden state of a NAND latch, so
       CMP read high through the whole low phase.
     - blocks every residual row
     - A NOR SR latch, whose hold state is the StrongARM's reset state.
     - ``comparator`` reads CMP 1 ns, 2.5 us and 4.9 us into each low phase with alternating
       0.5 mV overdrive (``cmp_errors``).
   * - Odd final codes
     - Steps 32 to 1 from 64 leave every unclamped code odd, so the residual is a 2 LSB staircase.
     - blocks model agreement
     - A half-LSB unit sinks during the search and leaves with DONE. Eight add-or-subtract
       decisions are followed by one that adds 1 or holds.
     - ``tests/logic/search_sweep_tb.sv`` sweeps the baseline in 0.05 LSB steps with a 2.3 us lag
       (all 128 codes, worst residual 0.600 LSB). ``dac`` prints ``half_lsb``.
   * - DAC gate line start-up
     - 40 to 100 pF of unit gates behind a reference matched to the units takes 0.25 to 1 ms to
       settle at slow_cold.
     - blocks start-up
     - A short, dense reference of at least 0.4 uA drives NBIAS. Start-up is timed from the end of
       the supply ramp, and the reference noise is budgeted as unfiltered.
     - ``startup`` with 10 us and 1 ms ramps. ``noise`` prints ``reference_share_pa``.
   * - One-sided kickback
     - VOUT holds the comparator's kickback on its load while VCM recovers at once, so 6 to 15 mV
       of one-sided error appears.
     - blocks model agreement and residual_60 at fast_hot
     - The comparator's reference is VCMF, fed from VCM through rhigh with a cmim equal to the VOUT
       load.
     - ``comparator`` compares the threshold in place with the static one (``cmp_kick_na``).
   * - Reset range and VCM current
     - Code 64 keeps VOUT above the floor only to about 88 nA at typical, and VCM sources the dumped
       current instead of sinking it.
     - cosmetic
     - The range and the direction of the VCM current are stated as such. The OTA's output floor
       is measured.
     - ``ota`` prints ``ota_floor_v``. ``channel`` prints ``vout_reset_60``.
   * - Start-up that never starts
     - If the beta multiplier stays at zero current, full scale ends near 0 nA and is within 1% of
       that final value at once, so ready_us reads about 0.
     - blocks start-up
     - The final values come from a live operating point at the same corner. The bench fails if
       that point has less than 60 nA of full scale or the ramped run never reaches it.
     - ``startup``.
   * - External load on VOUT
     - The port table gave no load limit, and 5 pF more at fast_hot would cut the phase margin to
       about 37 degrees and unbalance the VCMF match.
     - blocks phase margin when the reader loads VOUT
     - VOUT drives at most 1 pF of external load. That load is in the OTA's load budget and in the
       VCMF capacitor, and every bench that drives VOUT carries it.
     - ``tia`` (worse of 0 and 1 pF), ``channel`` and ``noise`` (1 pF), ``comparator`` in place
       (0 and 1 pF).
