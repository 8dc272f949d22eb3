Model against transistors, decision by decision
===============================================

The model testbench runs the channel deck on transistors and the real-number model on the
parameters that the lane, cmp_offset and swing testbenches give at the same corner. For each of
the nine decisions it sets the model's code after the decision and VOUT - VCMF just before it
beside the transistors'. The model's comparator noise is off for this, since ngspice's devices
are silent in a transient. How the decisions are read and why the last four are held at 0.5 mV
is in the design notes (Decision-by-decision comparison).

Every transistor figure comes from the schematic with the extracted DAC unit array.

1, 30 and 60 nA
---------------

These are the rows decision_codes and decision_vout. The figures come from ``signoff sim
signoff/segnull.toml model --corner tt,slow_cold,fast_hot --samples 0 -j 3`` on commit 9b71712,
the DAC reference of unit rows with the extracted DAC unit array and the schematics of every other
leaf.

.. list-table::
   :header-rows: 1

   * - Corner
     - Decisions with other codes
     - Largest VOUT - VCMF difference (mV)
     - In the last four decisions (mV)
   * - tt
     - 0
     - 2.87
     - 0.30
   * - slow_cold
     - 0
     - 2.79
     - 0.30
   * - fast_hot
     - 0
     - 0.81
     - 0.08

The largest differences come before the first two decisions, where the redundancy is 5 LSB, and
the model settles a little more slowly than the transistors after the 32 LSB first step. In the
last four decisions the two agree within 0.3 mV. The residuals of the model and the transistors
agree within 0.0055 nA at tt and slow_cold and 0.0105 nA at fast_hot.

Near-threshold and clipped-reset cases
--------------------------------------

Three more baselines are found from the lane's figures at each corner and run as one more
three-lane copy of the channel deck, stopped at 152 us:

- threshold_64: 0.03 LSB above the static threshold between codes 63 and 64, with the DAC at the
  code and the half unit, the offsets and the comparator's threshold in place.
- threshold_31: 0.03 LSB below the threshold between codes 31 and 32.
- clipped_reset: 10 LSB more than the baseline that puts VOUT at reset (code 64 and the half unit)
  on the OTA's linear floor.

CI runs them at tt in the model testbench, where they are printed and gate nothing. ``make
model-cases`` runs them at the three corners. The tt figures below come from the model run above,
and those at slow_cold and fast_hot from ``make model-cases MODEL_CASE_CORNERS="slow_cold
fast_hot" MODEL_CASES_JOBS=2`` on the same commit.

.. list-table::
   :header-rows: 1

   * - Corner, case
     - Baseline (nA)
     - Final code, model and transistors
     - Static threshold's code
     - Decisions with other codes
     - Largest difference (mV)
     - In the last four (mV)
   * - tt, threshold_64
     - 47.943
     - 64, 64
     - 64
     - 0
     - 1.5
     - 0.26
   * - tt, threshold_31
     - 23.775
     - 31, 31
     - 31
     - 0
     - 2.0
     - 0.28
   * - tt, clipped_reset
     - 79.275
     - 105, 105
     - 
     - 0
     - 34.1
     - 0.22
   * - slow_cold, threshold_64
     - 46.115
     - 64, 64
     - 64
     - 0
     - 4.3
     - 0.23
   * - slow_cold, threshold_31
     - 22.865
     - 32, 32
     - 31
     - 0
     - 1.5
     - 0.18
   * - slow_cold, clipped_reset
     - 77.659
     - 107, 107
     - 
     - 0
     - 41.6
     - 0.45
   * - fast_hot, threshold_64
     - 49.874
     - 64, 64
     - 64
     - 0
     - 19.5
     - 0.09
   * - fast_hot, threshold_31
     - 24.727
     - 31, 31
     - 31
     - 0
     - 0.6
     - 0.06
   * - fast_hot, clipped_reset
     - 76.804
     - 98, 98
     - 
     - 0
     - 24.9
     - 0.05

No case is a miss: in every case the model and the transistors take the same code at every
decision.

At slow_cold threshold_31 ends on code 32 in both, one above its static threshold's code. The
decision that sets the LSB comes half a period after a step, and with the TIA's bandwidth at
slow_cold VOUT has not quite settled there. The model carries the TIA's pole and makes the same
decision.

The clipped reset starts with VOUT 25 to 42 mV apart, because the model holds VOUT on the floor
where the transistors go on below it. The first decision is the same, and in the last four the two
agree within 0.45 mV.
