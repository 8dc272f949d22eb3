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

These are the rows decision_codes and decision_vout. tt is ``signoff sim signoff/segnull.toml
model --corner tt --samples 0`` on commit 354385d. slow_cold and fast_hot are the same command
on the tree that became commit ed2e9fa, which differs from it in printed lines, comments and no
simulated figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - Decisions with other codes
     - Largest VOUT - VCMF difference (mV)
     - In the last four decisions (mV)
   * - tt
     - 0
     - 2.50
     - 0.27
   * - slow_cold
     - 0
     - 2.47
     - 0.30
   * - fast_hot
     - 0
     - 36.3
     - 0.08

The largest differences come before the first two decisions, where the redundancy is 5 LSB. At
tt the model settles a little more slowly than the transistors after the 32 LSB first step (2.5 mV
at 1 nA). At slow_cold with 60 nA, VOUT at reset stands at 0.23 V, near the floor, where the OTA's
gain is lower, and the transistors' IIN sits 0.5 mV above VCM plus the offset while the model
holds it there (2.5 mV at VOUT). At fast_hot the first decision at 60 nA takes the code to 32, and
the model holds VOUT on the OTA's floor 62 mV below VCMF where the transistors go on to 98 mV
(36 mV). In the last four decisions the two agree within 0.3 mV. The largest of these is at the
sixth decision at tt and slow_cold, half a period after a 4 LSB step, and at the ninth at fast_hot.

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
model-cases`` runs them at the three corners. The tt figures below come from the model testbench
run above, and those at slow_cold and fast_hot from ``make model-cases MODEL_CASE_CORNERS="slow_cold
fast_hot" MODEL_CASES_JOBS=1`` on commit 354385d.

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
     - 45.448
     - 64, 64
     - 64
     - 0
     - 1.32
     - 0.23
   * - tt, threshold_31
     - 22.539
     - 31, 31
     - 31
     - 0
     - 1.72
     - 0.25
   * - tt, clipped_reset
     - 76.350
     - 107, 107
     -
     - 0
     - 32.3
     - 0.10
   * - slow_cold, threshold_64
     - 41.127
     - 64, 64
     - 64
     - 0
     - 3.29
     - 0.23
   * - slow_cold, threshold_31
     - 20.394
     - 32, 32
     - 31
     - 0
     - 1.29
     - 0.18
   * - slow_cold, clipped_reset
     - 71.811
     - 111, 111
     -
     - 0
     - 37.1
     - 0.23
   * - fast_hot, threshold_64
     - 59.605
     - 64, 64
     - 64
     - 0
     - 35.0
     - 0.09
   * - fast_hot, threshold_31
     - 29.547
     - 31, 31
     - 31
     - 0
     - 0.78
     - 0.05
   * - fast_hot, clipped_reset
     - 88.214
     - 94, 94
     -
     - 0
     - 29.8
     - 0.10

No case is a miss. Before the eighth decision of threshold_64 VOUT sat 0.09 to 0.12 mV (tt),
0.42 to 0.57 mV (slow_cold) and 0.14 to 0.18 mV (fast_hot) below VCMF, and the two agreed in
sign.

At slow_cold threshold_31 ends on code 32 in both, one above its static threshold's code. The
seventh decision moved the code from 30 to 31 half a period earlier, and with 85 kHz of bandwidth
VOUT was still 0.3 mV short of its settled level at the eighth, which then read low. The model
carries the TIA's pole and made the same decision.

The clipped reset starts with VOUT 30 to 37 mV further below VCMF on transistors than in the
model, which holds it on the floor. The first decision is the same, and from the second one on
the two agree within 4.2 mV.
