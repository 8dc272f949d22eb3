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
     - ``comparator_reads`` reads CMP 1 ns, 2.5 us and 4.9 us into each low phase with alternating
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

Testbenches and the first cut
-----------------------------

A reading of the first cut's netlists, testbenches and CI logs found the cases below. Each was
fixed at its cause.

.. list-table::
   :header-rows: 1
   :widths: 22 30 10 22 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Ideal OTA bias in testbenches
     - tia, ota and comparator biased the OTA with an ideal 2 uA, where the bias cell gives
       1.41 uA at slow_cold and 2.93 uA at fast_hot. GBW was 20.8 MHz at slow_cold with the ideal
       source and 15.0 MHz with the bias cell, so bandwidth and phase margin were taken at bias
       points the chip never has.
     - blocks bandwidth and phase margin as evidence
     - Every testbench takes IOTA from the bias cell, as the channel does.
     - ``tia`` (bandwidth, phase_margin), ``ota``, ``comparator`` at every corner.
   * - Stand-ins for blocks
     - A 1 pF capacitor in tia and a behavioural sink in comparator stood in for the DAC, 20 fF in
       ota for the comparator, and a PMOS diode in dac for the OTA.
     - erodes every row of those testbenches
     - tia carries the DAC at code 1 and comparator at code 40 (the codes of their pores), with a
       small current ramp on IIN as the threshold stimulus. ota is loaded by Rf and Cf into the
       pore's capacitance, the comparator with its VCMF network and 1 pF. dac loads IOTA with the
       TIA.
     - ``tia``, ``comparator``, ``ota``, ``dac``.
   * - Guards that only print
     - With DONE and its inverse swapped on the half unit, the search thresholds at whole codes and
       every residual moves by about -1 LSB (-0.74 nA at tt, -1.4 nA at fast_hot), yet every
       residual row passes.
     - erodes every residual row
     - half_lsb (0.4 to 0.6 LSB), rf_noise_ratio (0.99 to 1.01) and the first codes (32 at 30 nA at
       every corner, 96 at 60 nA at tt and slow_cold) are project rows.
     - fault ``tests/faults/half_unit_done_swapped.patch`` on half_lsb.
   * - Reset headroom held against a fixed level
     - reset_vout_60 was held at 0.15 V while the OTA's floor is 0.20 to 0.29 V. At slow_cold
       VOUT at reset with 60 nA stood 31 mV above the floor, and a full scale 3 sigma low closes
       most of that.
     - erodes residual_60 at slow_cold
     - The ota testbench carries a TIA at reset with 60 nA (code 64 and the half unit) beside the
       open-loop OTA, and reset_margin_60 holds VOUT there less the floor at the same corner at
       20 mV or more.
     - ``ota`` (reset_margin_60).
   * - Start-up never shown
     - In simulation the beta multiplier also starts without its start-up device, so a supply ramp
       shows nothing about the start-up circuit.
     - erodes start-up
     - The startup testbench starts a second copy from its zero-current state, nodes forced by
       .ic and released at time zero at full supply, and ready_us is the worst of the three cases.
       Without the start-up device the core still leaves the zero state (7.7 us at tt, 40.9 us at
       slow_cold, 4.4 us at fast_hot), through the leakage of the 32 copies of MN2, so no fault
       could be planted on it.
     - ``startup`` (dead-state case).
   * - Noise figure without its kind
     - The README called the noise row met without saying that it is a static .noise estimate with
       the comparator held in reset.
     - cosmetic
     - The README says so beside the figure.
     - README.
   * - Small slips
     - vcmf.spice named 74 squares where 34/0.5 um is 68 (about 92 kohm), and channel.py tested
       the same condition twice.
     - cosmetic
     - Both mended.
     - ``tests/test_channel.py``.
   * - DAC reference noise
     - The DAC reference and the PMOS mirror feeding it gave 25 to 33 pA of the noise against a
       12 pA budget, and the total stood at 46.5 to 48.4 pA against 50 pA.
     - erodes noise, misses noise_stretch
     - Degenerated PMOS mirror, a core at four times its current and a DAC reference at eight times
       its current. No switch and no control signal were added. The reference share is 6.5 to
       8.5 pA.
     - ``noise`` (in_rms_pa, reference_share_pa) at every corner.

Channel model, logic and flow
-----------------------------

Building the model, its testbenches, the logic testbench and the flow found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 22 30 10 22 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A seed was not a die
     - The kit draws each device's mismatch in netlist order. The block testbenches and the channel
       placed the blocks in other orders, so sample N of ota_offset and sample N of the channel were
       different dies, and the model could not be compared with the transistors sample by sample.
     - blocks the mismatch comparison
     - Lane 1 (30 nA) opens the channel testbench, segnull.spice places bias, TIA, VCMF and
       comparator ahead of the DAC, and the lane testbench repeats lane 1's lines. cmp_offset and
       ota_offset already place those four blocks in that order.
     - ``mismatch`` against ``make mismatch-channel``, sample by sample (doc/crossings.rst).
   * - VCMF is not VCM
     - About 0.4 nA flows from VCMF back to VCM through the 92 kohm, so VCMF sits 37 uV above VCM
       at tt, and a bit current read from the VCM source came out 0.36 nA short in sum.
     - erodes model_agreement
     - The bits are the currents of the dump-side switches, and the model's threshold is the
       cmp_offset threshold (VOUT - VCMF) moved by VCMF - VCM from the lane testbench.
     - ``model`` (error), ``mismatch``.
   * - Threshold search range
     - cmp_offset searched 10 mV either side of zero at VOUT. The input-pair fault gives OTA offsets
       of 25 mV, and the search stopped on its end check, which is a crash and no catch.
     - hides fault 2
     - The range is centred where the two Rf operating points put VOUT on VCMF.
     - fault ``tests/faults/input_pair_minimum.patch`` on residual_sigma.
   * - Residual beyond half an LSB
     - The half unit is 0.353 nA at tt while the step from code 63 to 64 is 0.714 nA, so the final
       residual can lie 0.36 nA below zero before any offset. A check at plus or minus half an LSB
       would fail a correct search.
     - test would be wrong
     - The logic testbench allows the larger of the half unit and the largest one-code step less
       the half unit, plus the offset difference, four sigma of the comparator noise and the
       settling of the last step, all from the parameter file: 1.05 nA at tt, of which 0.59 nA is
       four sigma of the comparator noise.
     - ``logic`` (failures).
   * - DONE a sliver after 11 periods
     - A release of RST_N inside the capture window of the synchroniser's first flop, just ahead of
       a falling edge, can delay DONE by one period, so cal_clocks rounds up to 12.
     - none, within the specification's 12 clocks
     - No change. Icarus can't show the window, and the logic testbench moves a release that lands
       exactly on an edge by 1 ps.
     - ``logic`` (releases at random phases), ``channel`` (cal_clocks).
   * - Falling-edge registers
     - Every register of segnull_sar runs on the falling edge and sg13g2_stdcell has no falling-edge
       flip-flop, so every register is clocked through an inverter and the tree has no upright
       register to serve as a reference pin.
     - blocks the flow's port budgets
     - The port delays in the SDC take the mean clock arrival of the built tree.
     - ``flow`` (setup and hold slack at slow and fast).
   * - Step table slip
     - A step table that repeats 16 in place of 8 leaves codes 14 to 19 and others unreachable.
     - blocks residual rows
     - None needed in the design. Planted as fault 4.
     - fault ``tests/faults/step_table_16.patch`` on logic_failures.
   * - Input pair at minimum size
     - An OTA input pair left at minimum size gives OTA offsets of tens of millivolts over mismatch.
     - blocks residual_sigma
     - None needed in the design. Planted as fault 2.
     - fault ``tests/faults/input_pair_minimum.patch`` on residual_sigma.
   * - DAC testbench cost
     - The dac testbench's code sweep fell back to gmin stepping at most points and took 80 to 130 s
       a run, the largest share of CI.
     - CI time
     - Every code by superposition, checked against codes 63 and 127 simulated as they are. Each
       bit was first an operating point of its own; it is now the drain current of its IIN-side
       switch at code 127 less that at code 0, so two operating points give all seven.
     - ``dac`` (superposition_lsb, stops above 0.02 LSB), ``tests/test_dnl.py``.
   * - Stand-in on IOTA
     - The DAC array testbench of ``signoff/dac.toml`` loaded the bias cell's OTA output with a PMOS
       diode of the OTA's size in place of the OTA.
     - none at DC, a testbench rule
     - The OTA's own netlist loads IOTA, as a follower of the held drain voltage. array_dnl and the
       full scale did not move (0.0001 LSB, 81.84 nA at slow_cold).
     - ``dac_array`` (array_dnl).
   * - .spiceinit emptied at a start
     - The model and mismatch testbenches start two or three decks in one folder, and each start
       copied the kit's .spiceinit over the one there. An ngspice starting while the copy had
       emptied the file would load no device models and void the run. Not seen here; a CI run on
       another machine failed in the spec check with its failing item cut from the log kept.
     - can void a model or mismatch run
     - The file is written under another name and renamed into place, and left alone when it is
       already the kit's. The Makefile prints what did not pass again at the end of a failed
       signoff run.
     - ``tests/test_command.py``.
   * - Out-of-reach records
     - The three attempts on ota_output_floor were sentences in segnull.toml, and signoff read each
       as a file name and reported no such file.
     - the row's record
     - One record a file under ``doc/attempts/``.
     - The spec check's note that the row is unmet and recorded as out of reach.
   * - Comparator read test cost
     - The comparator's 105 us read test ran beside the two in-place copies and their DAC arrays,
       which it does not read: about a fifth of the simulated time of the comparator testbench,
       the last to end in CI.
     - CI time
     - ``comparator_reads.sp`` holds the static comparator and its load alone and finds its own
       static threshold; the read errors and the decision time come from it.
     - ``comparator_reads`` (cmp_errors, cmp_decide_ns).
   * - Comparator threshold simulated twice
     - cmp_offset_sigma ran cmp_offset.sp on the 40 seeds that the mismatch testbench also runs it
       on.
     - CI time
     - The row takes the mismatch testbench's cmp_thr_mv, and each sample runs once for both rows.
     - ``mismatch`` (residual_30, cmp_thr_mv).

Reading of the landed design
----------------------------

A reading of the landed design (netlists, testbenches and model), with single testbenches run
beside it, found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 22 30 10 22 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Phase margin held only at a 5 kohm pore
     - The tia testbench fixed Rs at 5 kohm and held 1 pF on VOUT. With no load it gave 53.6
       degrees at tt with Rs of 50 kohm, 43.4 degrees with 200 kohm and 51.0 degrees at fast_hot
       with 50 kohm. A high Rs cuts the pore's capacitance off from IIN near the crossover, so the
       noise gain falls towards 1 + Cin/Cf and the loop crosses at tens of MHz.
     - blocks phase_margin for real pores
     - 0.5 pF of cmim from IIN to VSS inside the TIA. The worst margin over Rs 0 to 100 kohm, 5 to
       15 pF and 0 and 1 pF on VOUT is 68.4 to 74.0 degrees, and the worst bandwidth 65.9 kHz. The
       1.5 pF first planned missed the 40 pA noise stretch at fast_hot (40.24 pA).
     - ``tia`` (phase_margin_pore, bandwidth_pore, overshoot_pct) at the three corners on commit
       81c77df, and ``noise`` at fast_hot (39.77 pA).
   * - Model agreement nearly circular
     - The model took its bits, Rf and offset from the lane testbench on the same transistors, and
       the model testbench divided both residuals by that Rf, so they could differ only when the
       final code did. The 0.003 to 0.007 nA of agreement tested none of the model's settling,
       clipping or comparator threshold. The lane also gave the model the output's rails (0.011 to
       1.088 V at tt) where the OTA's linear range is 0.235 to 0.948 V.
     - model_agreement and residual_sigma rest on an untested model
     - The model testbench compares the code after every decision and VOUT - VCMF just before it,
       model without its comparator noise against the channel on transistors, at 1, 30 and 60 nA.
       At tt it adds two baselines 0.03 LSB from a decision threshold and a reset held on the
       output's floor, printed only. The model clips VOUT at the OTA's linear range from
       ``swing.sp``, the OTA of the same die with its loop open.
     - ``model`` (decision_codes, decision_vout), ``make model-cases`` at the three corners
       (doc/model_decisions.rst), ``tests/test_model.py``.
   * - Clock spur while events are measured
     - After DONE the comparator keeps its clock and kicks VOUT every period, but no testbench
       looked at VOUT then, and the noise figure holds CLK still.
     - unstated disturbance at the reader's input
     - No change to the circuit (the planned tracking mode gates the clock in one-shot measurement).
       The channel testbench reads VOUT over the period after DONE: peak to peak, rms, the clock
       frequency's amplitude, and rms referred to IIN through the gain. The datasheet states it.
     - ``channel`` (spur_vout_pp_mv, spur_vout_rms_mv, spur_vout_fclk_mv, spur_iin_rms_pa), printed.
   * - Noise of VCM against the electrode
     - VCM and the electrode's source sit on both sides of the pore's capacitance, and the noise
       testbench held both ideal. The allowance for the reader was worked out at tt, while the 50 pA
       row is tightest at fast_hot.
     - unstated integration limit
     - The noise testbench runs .noise with VCM as the input and prints the current that 1 nV/rtHz
       on the difference drives into IIN and the white density that the 50 pA row and the 40 pA
       stretch leave, at every corner. The datasheet states the worst.
     - ``noise`` (vcm_pa_per_nv, vcm_allow_nv, vcm_allow_stretch_nv), printed.
   * - Residual without decision noise
     - The datasheet gave only the transistor residual, where the devices are silent, while the
       model's sweep with the comparator's decision noise reaches 1.13 nA (1.2 LSB) at fast_hot.
     - unstated figure
     - The datasheet gives the sweep's worst residual at each corner beside the transistor one.
     - ``make sweep`` (doc/model_sweep.csv).
   * - Event over the last decisions
     - A 3 nA event over the last decisions of a search is taken for part of the baseline. The
       redundancy lies in the early steps and cannot absorb it, so the code ends low.
     - behaviour to state, not a fault
     - No change. The datasheet says that a calibration that an event crosses is repeated. Pore case
       d puts a 3 nA event on the eighth and ninth decisions (two codes low at tt).
     - ``make crossings`` (pore_range_d), doc/crossings.rst.
   * - LSB a ratio of unlike geometries
     - The DAC reference was eight 15/4 um fingers in the bias cell, mirrored about 5600 to 1 into
       0.5/160 um units in weak inversion; the LSB came out 1.74 times the geometric ratio, 0.711
       nA at tt against the specification's 0.75 nA. The corners move both geometries together,
       silicon does not: about 10 mV of threshold shift between them loses the 60 nA row at
       slow_cold. NBIAS also crossed to an array 213 um tall.
     - blocks the LSB and full scale on silicon
     - 256 reference rows of the unit's own device and cascode in the array's common-centroid
       column, fed from the bias cell through counts of identical fingers (5 : 2) with a VGS over
       rppd cell, REFD back to VCM through 4 Mohm, and a class-AB driver on the gate line: one loop
       of type 1, read by a reviewer before it was built (below). The LSB is 0.750 nA at tt.
     - ``dac_lsb`` (dac, tt), ``dac_ref_pm`` (dac_ref, every corner, with 35 pF more and scaled to
       60 pF), ``startup`` with the dead start, ``dac_full_scale``, and signoff/dac.toml (LVS of
       the 779-device array, the MSB fault caught).
   * - CI past its budget
     - CI took 30 min 43 s and 163 core-minutes on 8 cores at 975d4d2, past its 150, with the pore
       sweep, the model's decision cases and the drawn leaves still to come.
     - CI can miss its two hours on 2 cores
     - Idle simulated time cut and no check, corner or sample dropped: the channel runs to 183 us in
       place of 220 us, the channel, comparator and OTA testbenches solve with KLU, the
       comparator's ramps run 28 cycles in place of 40, the model's channel copy stops at 153 us,
       each start-up case runs 300 us after its ramp in place of 400 us, cmp_offset's trials stop
       just after their read, and the loop gain starts at 1 kHz. With the reference of 256 unit
       rows (779 devices an array) CI took 211 to 217 CPU-minutes; operating-point guesses for the
       bias cell in the tia, ota, dac and lane testbenches, the ota testbench on the sparse solver,
       start-up runs that share the dead start, a channel run from 12 to 163 us, the lane's pore
       altered in place and one deck at a time in the model and mismatch testbenches bring it to
       23 min 14 s and 124.9 CPU-minutes. doc/design_notes.rst keeps the time of each testbench.
     - The CI time of each landing (README); the CI run of 35dcc7e.
   * - Reset margin at tt with res and cap at wcs
     - rhigh's sheet resistance at wcs is 1.25 times typical and rppd's 1.10, so Rf rises 25% and
       the LSB, VGS over rppd, falls about 12% (0.66 nA). Code 64 with the half unit then leaves
       about 17 nA through about 6.25 Mohm, and VOUT at reset with 60 nA sits 6.9 mV above the
       OTA's floor against 20 mV (ota testbench, ``signoff sim runs/crossings.toml ota`` at
       typical_rc_wcs, schematic with the extracted DAC).
     - a crossing row missed
     - Not mended. The mend at the cause, a first code a little above 64, changes the locked rows
       first_code_30 (32) and first_code_60 (96) and the condition of reset_margin_60 (code 64
       and the half unit), which this project does not edit. The levers inside the locked rows,
       worked by hand at this crossing and not simulated: the LSB at the top of dac_lsb (0.765
       nA) gives about 5 mV, the half unit at 0.6 LSB about 0.4 mV, and Rf at the bottom of
       event_gain_typ (4.5 Mohm) about 11 mV but raises noise_stretch at fast_hot from 39.78 to
       about 40.2 pA against its 40 pA. The OTA's floor is recorded out of reach.
     - crossing_reset_margin in signoff/pending; ``reset_margin_60`` in ``make crossings``.

DAC reference and its gate-line driver, plan
--------------------------------------------

The LSB is today a ratio of unlike geometries (a 15/4 um reference mirrored into 0.5/160 um units).
The plan read here makes the reference of 128 unit rows (0.5/160 um with the unit's 0.5/10 um
cascode) in the array's column, fed with one bias-cell finger through a 7 to 1 divider of identical
fingers and a 1 to 1 PMOS mirror into their joined drains (REFD). A transconductor compares REFD
with VCM and drives the gate line. An RC branch from REFD (6.7 Mohm of rhigh and 96 pF) makes the
two-integrator loop stable, and DONE switches it from a wide loop (about 20 kHz, for start-up and
the search) to a narrow one (about 1 kHz, for the reference's noise). The plan was read against
scratch simulations with the kit's models, the extracted array and an ideal transconductor, before
any of it was built. The design that was built is the single-mode loop of type 1 that the plan's
later review chose (256 unit rows, REFD back to VCM through 4 Mohm, no capacitor on REFD, no switch
on DONE), so most of these cases no longer arise, and the last column names what covers each now.

.. list-table::
   :header-rows: 1
   :widths: 22 30 10 22 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Leaking compensation capacitor
     - 6200 um2 of sg13_lv_pmos gate as the 96 pF capacitor leaks 119 nA at tt, 18.6 nA at
       slow_cold and 702 nA at fast_hot into its node at 0.35 V, which reaches REFD and is sunk as
       reference current. Full scale settled at 184 nA (wide) and 124 nA (narrow) at tt against
       96 nA. An NMOS gate to VSS leaks 27 nA at tt.
     - blocks dac_lsb at every corner
     - Only cap_cmim is leak-free here, and 96 pF of it is about 64,000 um2, so the compensation
       must change (smaller capacitor and larger resistor, or another scheme). Every gate on REFD
       or on the capacitor's node needs the same check.
     - No capacitor hangs on REFD. The only gates there are the drivers' inputs (1/4 and 2/4 um)
       and the clamp's, and their leakage is part of the gain error that ``dac_lsb`` (tt) and
       ``dac_full_scale`` (every corner) hold.
   * - Wide loop settles at its zero
     - The wide mode crosses at 20 kHz but its zero sits at 2.5 kHz, and an error left on the
       capacitor decays with about 64 us at tt. Full scale reached 1% only 386 us (tt) and 222 us
       (fast_hot) after a dead start in the scratch runs.
     - blocks startup
     - A wide-mode zero well above 10 kHz, or the capacitor's node held at REFD by a follower while
       DONE is low. Dead start and both ramps at slow_cold before any sizing is final.
     - No zero and no second mode. ``startup`` runs the dead state and both ramps at every corner.
   * - Full scale sags after DONE
     - In the narrow mode REFD sits at VCM plus the line's gate leakage over the transconductance,
       16 mV at tt and 67 mV at fast_hot. Moving the capacitor there at DONE is paid by the
       reference rows, and full scale fell 1.85% (tt) and 5.0% (fast_hot), back within 1% after
       0.8 and 1.1 ms: 3 nA at 60 nA and fast_hot, read just after the code is frozen.
     - blocks the residual and event-gain rows if read within about 1 ms of DONE
     - A driver with enough DC gain that REFD sits at one level in both modes. The mode row becomes
       a transient: full scale from 5 us to 2 ms after DONE against its final value.
     - DONE does not reach the reference. The residual rows of ``channel`` are read after DONE.
   * - Clamp that conducts
     - The clamp that limits the capacitor's windup goes to VCM, but in the narrow mode its node
       sits near REFD, 10 mV from VCM at fast_hot. 2.25 nA flows through the branch that should
       carry none, and full scale moves 1.7% between modes, about 1 LSB on half_lsb.
     - blocks half_lsb at fast_hot
     - Clamp across the resistor (to REFD), or remove the narrow-mode offset as above.
     - No windup clamp. The clamp on REFD (MCL1, MCL2) sits at the loop's balance, within 18 mV of
       VCM, and its leakage is in ``dac_lsb`` and ``dac_full_scale``; ``half_lsb`` has no mode to
       differ between.
   * - Driver noise left out
     - The noise estimate counted the driver's output stage but not its input pair, which needs
       about 1.7 nA a device for its transconductance. Recomputed, the reference term is 8.0 to
       9.2 pA at 78 pF and 9.1 to 10.5 pA at 60 pF against the 9 pA budget at fast_hot.
     - blocks noise_stretch at fast_hot
     - A lower narrow-mode transconductance with a larger resistor, a low-noise input load, and a
       .noise run of the transistor loop at fast_hot before sizing.
     - ``noise`` and ``noise_stretch`` at every corner, with the built driver.
   * - LSB that follows the bias core
     - A reference of unit devices makes the LSB follow the bias core, which falls to 0.75 of its
       tt current at slow_cold: 0.565 nA there against 0.644 nA today. Code 64 with the half unit
       then sinks 5.2 nA less, and reset_margin_60 at slow_cold falls from 33 mV to about -1 mV.
     - blocks reset_margin_60 at slow_cold
     - A DAC feed from the bias cell that falls by at most 18% at slow_cold, with another
       temperature and resistor dependence than the core.
     - The feed is VGS over rppd, at 0.96 of its tt value at slow_cold. ``reset_margin_60`` (ota)
       at every corner.

DAC reference as built
----------------------

One reading of the built loop followed, by a reader who had no part in it, with single testbenches
and decks of its own at the three corners and the four corner crossings. Each case below was shown
by simulation and mended in the design.

.. list-table::
   :header-rows: 1
   :widths: 22 30 10 22 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Overshoot and relay at start-up
     - At ss, 1.32 V, 0 C the startup testbench never came within 1%: NBIAS swung between 0.185
       and 0.221 V and full scale between 45 and 220 nA with a period of about 35 us. At every
       corner the first overshoot was 1.4 to 2.1 times full scale. While the rows are off, REFD
       rises to about 1.09 V, pulls the rows' cascode sources above NCAS and must slew back across
       its own capacitance, and the driver keeps its full slew in that time.
     - blocks startup at a crossing
     - Two long NMOS diodes clamp REFD within about 0.4 V of VCM, and the followers' tails were
       cut from about 3 to 2 uA.
     - ``startup`` at every corner, and at the four crossings in ``make crossings``
   * - Noise stretch at fast_hot
     - 40.31 pA at fast_hot and 40.59 pA at ff, 1.08 V, 70 C. REFD coupled 201 fF into the Y
       buses, because every reference row's drain stub crossed them, and REFD carries the rows'
       and the feed's noise across 4 Mohm. Deleting those capacitors alone gave 39.94 pA.
     - blocks noise_stretch at fast_hot
     - REFD runs nearest the rows and 4 um from Y0 (55 fF), the driver's outputs and MA are four
       times larger for flicker, and the crossover at fast_hot is lower.
     - ``noise`` and ``noise_stretch`` at every corner, and at the crossings in ``make crossings``
   * - Supply of the driver
     - The followers' tails drew 12.3 uA at tt and 16.6 uA at fast_hot, against a budget of
       10 uA for the whole bias cell, and the down side's 9 uA bought only about 0.11 uA of
       discharge of the line.
     - erodes margin
     - Tails of about 2 uA each. The bias cell and DAC draw 13 uA at tt in place of 19.4.
     - ``supply_current`` (channel)
   * - Feed's inner loops
     - With only wire loads on FY the VGS/RC loop had 22 to 29 degrees at 11 to 14 MHz, and a
       20 nA step into FY rang with 42 to 56% overshoot.
     - erodes margin
     - 1.2 pF of cmim on FY and 1 pF on FW: 63 to 78 degrees for both inner loops at the three
       corners and the crossings.
     - a loop-gain deck outside CI with a Tian probe at MB's and MLS's gates (doc/design_notes.rst),
       and ``startup``
   * - Line capacitance under mismatch
     - The dac_ref testbench takes the line's capacitance from two copies, which are two dies under
       mismatch: 687 and 236 pF on two samples, and the scaled margin read -24.6 and 38.0 degrees.
     - cosmetic
     - The row is judged without samples, and the testbench says so.
     - ``dac_ref`` (nominal)
   * - Gain error and VCM's current
     - REFD sits 14 to 18 mV above VCM at fast_hot, so about 1.7% of the feed goes through the
       return resistor, and at start-up VCM sinks the feed's current through the clamp.
     - cosmetic
     - The datasheet states the gain error and VCM's sink current.
     - ``dac_ref`` prints REFD - VCM; ``dac_lsb`` at tt


Drawn leaves
------------

Drawing the OTA, the comparator, the steering, the TIA passives and the VCMF filter, and putting
their extractions into the channel, found the cases below. Each was found by the check named in
the first column's row, or by reading the extraction, and each is covered as the last column says.

.. list-table::
   :header-rows: 1
   :widths: 22 30 10 22 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - rhigh without its marker layers
     - Magic writes rhigh without nSD and EXTBlock, so LVS found no resistor in the comparator,
       the TIA passives and VCMF, and DRC reported Rhi.b and Rhi.e. Marking each bar on its own
       left notches under 0.31 um between the bars of one resistor (EXTB.b).
     - blocks LVS
     - ``layout/rhigh_layers.py`` adds both layers over the grown poly of every rhigh in the top
       cell and closes the gaps between bars of one resistor.
     - ``lvs`` and ``drc`` of comparator.toml, tia_passives.toml and vcmf.toml
   * - rppd without EXTBlock
     - Magic writes rppd without EXTBlock, so the OTA's resistors were no devices. The generator's
       serpentine rppd extracted as two wrong devices.
     - blocks LVS
     - The OTA script sets the EXTBlock mask hint over straight segments, which LVS merges in
       series.
     - ``lvs`` of ota.toml
   * - Small pads of short devices
     - The generator's gate bars and the source and drain pads of devices under 0.42 um long are
       under the second-metal and first-metal minimum area, and on narrow devices the gate via
       sits too close to the others (M1.b, M1.d, M2.b, M2.d, V1.b).
     - blocks DRC
     - The scripts lengthen the bars and pads outwards and place their own gate via on a tongue
       beyond the gate contact.
     - ``drc`` of ota.toml, comparator.toml and dac_steer.toml
   * - Ring contacts at the corners
     - The contact strips of two sides of the TIA passives' substrate ring met at each corner
       (Cnt.b, eight markers).
     - blocks DRC
     - The side strips stop 0.7 um short of the corners.
     - ``drc`` of tia_passives.toml
   * - Clock coupling into the latch
     - In the first comparator drawing CLKB coupled 1.3 fF more into one latch output than the
       other, and 0.046 fF after a first mend. With 0.046 fF the extracted threshold moved by 0.3 to
       0.4 mV, and every decision at 0.2 and 0.3 mV went wrong, while the 0.5 mV rows passed.
     - erodes margin
     - CLKB runs between the OUTN and OUTP tracks, and the reset devices' gate strips cross both.
       The two outputs now differ by 0.02 fF to CLKB.
     - ``comparator_reads`` (cmp_thr_static_mv) and ``comparator`` (cmp_kick_na) on the extracted
       comparator. No row limits the comparator's own systematic threshold; 0.3 mV at VOUT moves
       a residual by 0.06 nA.
   * - OTA's mirror node
     - The first OTA extraction lost 6% of GBW at slow_cold, because the cascodes' drains sat on
       the island ends and MIRB carried their wiring. 20 fF on MIRB costs 3.6% of GBW, on FOLDL
       0.5%.
     - erodes margin
     - The cascode drains are the shared middle strips. GBW on the extraction is 13.4 MHz at
       slow_cold against 14.0 MHz on the schematic.
     - ``ota_gbw`` of ota.toml (at least 12 MHz), ``phase_margin_pore`` on the extracted OTA
   * - Folding nodes unequal
     - With an ABBA pattern of the cascodes FOLDL carried 1.2 fF more than FOLDR, because two of
       its strips faced open field and a bias riser crossed one.
     - cosmetic
     - The cascodes alternate (ABABABAB) and the riser moved. FOLDL and FOLDR carry 39.39 and
       39.49 fF.
     - read from the extraction of ota.toml; the OTA's offset in place (``ota_offset``)
   * - Resistor bodies in the extraction
     - Magic puts each rhigh body's capacitance to the substrate (5 to 22 fF) on a floating net that
       signoff ties off, so no simulation sees it.
     - cosmetic
     - None. It is about 0.5% of the comparator's input capacitor, and the kit's r3_cmc model
       carries its own body capacitance.
     - not covered
   * - Steering switches renamed
     - The dac and lane testbenches read the steering switches by their schematic names, which an
       extracted dac_steer does not keep, and the kit's model gives a switch with swapped drain
       and source the same positive channel current.
     - blocks every DAC row
     - The dac testbench reads each bit as a code's sink less code 0's at IIN. The lane's probes
       are found by the nets each switch joins, and their magnitude is taken.
     - ``dac`` and ``model`` at every corner; ``tests/test_command.py``
   * - Input-pair fault on the schematic only
     - The planted fault shrank the OTA's input pair in the schematic, which the channel no longer
       simulates once the OTA is extracted, so residual_sigma could not fail.
     - blocks a fault
     - The patch draws the one-finger pair in ``layout/ota.tcl`` too, and the fault builds both.
       In the CI run of 0e8bdb1 residual_sigma read 6.64 nA over 40 samples against 1.2.
     - the fault of segnull.toml (``input_pair_minimum``)
   * - Array placement without the centroid
     - The C-only extraction has no positions, so array_dnl cannot see a placement in bit order.
     - blocks a row
     - ``layout/dac.tcl`` writes its placement table, and the gradient testbench gives every row
       of the extracted array its temperature. The common-centroid array reads 0.0001 LSB under
       1 K top to bottom and 0.014 LSB under a 1 K bow. Units drawn in bit order read 0.22 and
       0.58 LSB.
     - ``array_gradient_dnl`` and the fault ``units_in_bit_order`` of dac.toml
   * - Half-unit fault on the schematic only
     - The planted fault swapped DONE and its inverse on the half unit in the steering's schematic,
       which the channel no longer simulates once the steering is extracted, so half_lsb stayed
       met.
     - blocks a fault
     - The patch swaps the half slice's pair in ``layout/dac_steer.tcl`` too, and the fault builds
       the GDS with the netlist. half_lsb then reads -0.50 LSB at tt.
     - the fault of segnull.toml (``half_unit_done_swapped``)
   * - Swapped OTA inputs latch in the operating point
     - With the extracted OTA and its inputs swapped, the tia testbench's operating point at
       slow_cold latched VOUT to 10 mV. The testbench stopped with an error there, so
       phase_margin gave no value and the fault did not count as caught.
     - blocks a fault
     - A loop latched to a rail prints margins of -180 degrees, the convention the testbench
       already had for a loop with positive feedback, and leaves out the sweep.
     - the fault of segnull.toml (``ota_inputs_swapped``)
   * - Comparator latch balanced in the tia testbench
     - The tia testbench left the comparators' SR latches balanced, which made the matrix singular
       at slow_cold (xcmp.q). Every AC analysis's operating point fell back to gmin stepping, and
       the testbench took 10.6 minutes at slow_cold in place of about 2.
     - erodes CI time
     - Each latch starts in one state by a nodeset, as in the lane and cmp_offset testbenches. The
       figures at slow_cold are unchanged to the printed digit.
     - ``tia`` at slow_cold (run time in doc/design_notes.rst)
   * - Unnamed net in the OTA's extraction
     - The ota testbench at tt reports a singular matrix at an OTA net that the extraction names by
       its place (net_n33_95_n45_97), a piece of metal or diffusion with no device terminal on it.
     - cosmetic
     - Not mended yet. It costs gmin steps in the ota testbench's operating points at tt and
       nothing in the figures.
     - not covered; to be removed from ``layout/ota.tcl`` with the next layout change
   * - Noise band cut short
     - A decade sweep ended at 47.9 kHz, so noise totals missed the band's top and the stretch
       passed at fast_hot.
     - hides a stretch miss
     - One 100 Hz grid ending at 50 kHz.
     - ``noise`` (rf_noise_ratio, 0.99 to 1.01)
