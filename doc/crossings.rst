Corner crossings, pore range and mismatch
=========================================

The three corners of the limits file pair slow transistors with a cold, low supply and high
passives, and fast transistors with a hot, high supply and low passives. The runs below take the
other pairings that the specification's ranges allow, the range of pores that a reader can present,
and the channel over mismatch. None of them runs in CI. Every figure comes from ngspice on the
schematic, with the C-only extraction of the DAC unit array in place of its schematic, except the
model's residuals in the last table, which come from the model in CI's mismatch testbench.

Crossings
---------

`make crossings` runs four extra corners from ``runs/crossings.toml``:

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD (V)
     - Temperature (C)
     - res, cap
   * - fast_hot_low
     - ff
     - 1.08
     - 70
     - bcs
   * - slow_cold_high
     - ss
     - 1.32
     - 0
     - wcs
   * - typical_rc_wcs
     - tt
     - 1.2
     - 27
     - wcs
   * - typical_rc_bcs
     - tt
     - 1.2
     - 27
     - bcs

Block testbenches
~~~~~~~~~~~~~~~~~

Printed by `make crossings` (``signoff sim runs/crossings.toml --samples 0 -j 8 --corner
fast_hot_low,slow_cold_high,typical_rc_wcs,typical_rc_bcs tia ota comparator dac noise startup``)
on commit 44ca549.

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_hot_low
     - slow_cold_high
     - typical_rc_wcs
     - typical_rc_bcs
   * - bandwidth (kHz)
     - 201.1
     - 85.3
     - 89.5
     - 188.9
   * - phase margin (deg)
     - 82.8
     - 98.9
     - 97.6
     - 84.1
   * - OTA GBW (MHz)
     - 20.3
     - 17.9
     - 17.5
     - 20.8
   * - OTA output floor (V)
     - 0.26
     - 0.24
     - 0.24
     - 0.24
   * - VOUT at reset, 60 nA (V)
     - 0.340
     - 0.256
     - 0.239
     - 0.321
   * - reset margin (mV, at least 20)
     - 80
     - 16
     - -1
     - 81
   * - comparator read errors
     - 0
     - 0
     - 0
     - 0
   * - comparator decision (ns)
     - 15.8
     - 13.0
     - 14.0
     - 14.0
   * - comparator kickback (nA)
     - 0.020
     - 0.003
     - 0.007
     - 0.022
   * - DAC DNL (LSB)
     - 0.006
     - 0.002
     - 0.004
     - 0.003
   * - DAC full scale (nA)
     - 111.8
     - 88.9
     - 81.5
     - 101.4
   * - half unit (LSB)
     - 0.493
     - 0.498
     - 0.496
     - 0.496
   * - noise (pA rms)
     - 39.9
     - 36.0
     - 37.4
     - 38.2
   * - Rf noise over 4kT/R
     - 0.978
     - 0.979
     - 0.979
     - 0.978
   * - start-up (us)
     - 6.0
     - 7.0
     - 6.8
     - 6.6

Every block works at every crossing. Two rows are missed:

- reset_margin_60 at typical_rc_wcs (-1 mV) and slow_cold_high (16 mV). Rf is 6.2 to 6.6 Mohm
  there while the DAC's full scale is at its lowest (81 to 89 nA), so code 64 with the half unit
  leaves 18 to 22 nA through Rf and VOUT at reset sits on the OTA's floor. The search still starts
  right there, because a clipped VOUT only reads as a DAC that sinks too little, and the channel
  calibrates at both crossings below. The case stays listed in ``signoff/pending``.
- ota_output_floor, as at every corner (listed).

The first pass of these runs (before the DAC layout) stopped the comparator testbench at
typical_rc_bcs. Its fine ramp was centred 5 us early and missed the threshold of the loaded copy.
The ramp is now centred on the first high decision and spans 0.4 nA, and the testbench passes at
all seven corners.

Whole channel
~~~~~~~~~~~~~

``signoff sim runs/crossings.toml --samples 0 -j 4 --out build/crossings/channel --corner
fast_hot_low,slow_cold_high,typical_rc_wcs,typical_rc_bcs channel`` (the second step of
`make crossings`) on commit eec12d2, with the extracted DAC array.

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_hot_low
     - slow_cold_high
     - typical_rc_wcs
     - typical_rc_bcs
   * - residual at 1 nA (nA)
     - 0.18
     - 0.31
     - 0.38
     - 0.22
   * - residual at 30 nA (nA)
     - 0.07
     - 0.46
     - -0.27
     - 0.34
   * - residual at 60 nA (nA)
     - 0.08
     - 0.20
     - 0.08
     - -0.14
   * - clocks to DONE
     - 11
     - 11
     - 11
     - 11
   * - gain (Mohm)
     - 3.35
     - 6.57
     - 6.16
     - 3.71
   * - supply current (uA)
     - 59.5
     - 37.3
     - 41.1
     - 51.1
   * - first codes at 30 and 60 nA
     - 32, 96
     - 32, 96
     - 32, 96
     - 32, 96
   * - final codes at 30 and 60 nA
     - 34, 68
     - 42, 85
     - 47, 93
     - 37, 75

The channel calibrates at every crossing, within 0.46 nA. The first pass of this step ran beside
the mismatch runs on a loaded machine, and every run passed the 20 minutes that the testbench was
then allowed. The limit is now 40 minutes (see the design notes).

Pore range
----------

The channel testbench takes its three lanes from a block of parameters, and `make crossings`
writes one deck for each case in ``tests/cases/pore_range_*.param``. Lane 2 carries the 6 nA
blockade in every case.

.. list-table::
   :header-rows: 1

   * - Case
     - Baselines (nA)
     - Membrane (pF)
     - Rs (kohm)
     - VCM offset (mV)
     - Reset
   * - a
     - 4.2, 23.7, 47.1
     - 15, 5, 15
     - 20, 1, 1
     - +20, -20, -20
     - released 2 ns before a falling clock edge
   * - b
     - 1.0, 38.6, 60.0
     - 5, 15, 5
     - 1, 20, 20
     - -20, +20, +20
     - released on a rising edge, asserted again in the fifth decision and released 11.6 us later
   * - c
     - 11.84, 31.14, 51.14 (12.17, 32.09, 52.75 in the runs below)
     - 12, 8, 10
     - 10, 3, 15
     - +10, 0, -10
     - released in the middle of the high phase
   * - d
     - 10.3, 30.3, 50.3, and a 3 nA event on every lane from 110 to 133 us
     - 10, 10, 10
     - 5, 5, 5
     - 0, 0, 0
     - as the channel testbench

Case c was first chosen on decision thresholds for an LSB of 0.738 nA, and the bias change for
noise left those baselines 0.3 to 0.4 LSB from a threshold. It now sits on the static thresholds
at tt between codes 16 and 17, 43 and 44, and 71 and 72, worked out from the model parameters of
the lane, cmp_offset and swing testbenches at commit 354385d. Case d puts an event over the
eighth and ninth decisions.

Case d at tt alone (``signoff sim runs/crossings.toml pore_range_d --corner tt --samples 0`` on
the tree of commit 9f85015) ended on codes 12, 40 and 68, about two codes below the 14, 42 and 70
that these baselines give at 0.711 nA an LSB without the event (not simulated), with residuals of 1.76, 1.74 and 1.73 nA and DONE in 11 clocks.
The event was taken for part of the baseline, which the redundancy of the early steps cannot
absorb, so a calibration that an event crosses is repeated. The first table below and the
crossings above are from before the TIA's input capacitor and the model's mends; the second table
has every case at the three corners on commit 9f1dc76.

The third step of `make crossings` (``signoff sim runs/crossings.toml --samples 0 -j 8 --out
build/crossings/pores --corner tt,slow_cold,fast_hot pore_range_a pore_range_b pore_range_c``) ran
on commit e6f436f, before the array was drawn, so the DAC is its schematic there. The extraction
moved the channel's residuals by less than 0.001 nA at the crossings above.

.. list-table::
   :header-rows: 1

   * - Case, corner
     - Residuals by lane (nA)
     - Final codes
     - Clocks from the last release
   * - a, tt
     - -0.06, 0.13, -0.06
     - 6, 33, 66
     - 11
   * - a, slow_cold
     - -0.32, -0.23, -0.13
     - 7, 37, 73
     - 11
   * - a, fast_hot
     - 0.52, 0.34, 0.29
     - 4, 25, 50
     - 11
   * - b, tt
     - 0.31, 0.05, 0.03
     - 1, 54, 84
     - 11
   * - b, slow_cold
     - no result: ngspice stopped with 'timestep too small' at 275 us, a rising clock edge after
       the blockade
     -
     -
   * - b, slow_cold, again
     - 0.36, -0.18, -0.11
     - 1, 60, 93
     - 11
   * - b, fast_hot
     - 0.14, 0.26, 0.09
     - 1, 41, 64
     - 11
   * - c, tt
     - 0.05, -0.04, -0.12
     - 17, 45, 74
     - 11
   * - c, slow_cold
     - -0.11, 0.41, 0.36
     - 19, 49, 81
     - 11
   * - c, fast_hot
     - 0.07, 0.29, 0.32
     - 13, 34, 56
     - 11

The failed case was run once more on its own (``signoff sim runs/crossings.toml --samples 0 -j 1
--out build/crossings/pores_b --corner slow_cold pore_range_b``) on commit daad392, with the
extracted array, and calibrated. The time-step failure did not recur there, and its cause was not
found. Every other run of the channel testbench so far, at the three corners and the four
crossings, has finished, but a channel run can still stop this way.

Pore range on commit 9f1dc76
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pore step of `make crossings` (``signoff sim runs/crossings.toml --samples 0 -j 8 --out
build/crossings/pores --corner tt,slow_cold,fast_hot pore_range_a pore_range_b pore_range_c
pore_range_d``) ran again on commit 9f1dc76, which has the TIA's input capacitor, the extracted
array and the new cases c and d, beside the mismatch channel runs on a loaded machine.

.. list-table::
   :header-rows: 1

   * - Case, corner
     - Residuals by lane (nA)
     - Final codes
     - Clocks from the last release
   * - a, tt
     - -0.06, 0.13, -0.06
     - 6, 33, 66
     - 11
   * - a, slow_cold
     - -0.32, -0.23, -0.13
     - 7, 37, 73
     - 11
   * - a, fast_hot
     - 0.52, 0.34, 0.29
     - 4, 25, 50
     - 11
   * - b, tt
     - 0.31, 0.05, 0.03
     - 1, 54, 84
     - 11
   * - b, slow_cold
     - 0.36, -0.18, -0.11
     - 1, 60, 93
     - 11
   * - b, fast_hot
     - 0.14, 0.26, 0.09
     - 1, 41, 64
     - 11
   * - c, tt
     - -0.28, 0.43, 0.42
     - 17, 43, 71
     - 11
   * - c, slow_cold
     - 0.21, 0.10, 0.05
     - 18, 48, 79
     - 11
   * - c, fast_hot
     - -0.26, 0.27, -0.34
     - 13, 33, 55
     - 11
   * - d, tt
     - 1.76, 1.74, 1.73
     - 12, 40, 68
     - 11
   * - d, slow_cold
     - 1.26, 0.56, 1.15
     - 14, 46, 76
     - 11
   * - d, fast_hot
     - 1.01, 2.26, 1.62
     - 10, 30, 52
     - 11

Every run finished, and every lane calibrated in 11 clocks from the last release. Cases a to c
stay within 0.53 nA at every corner. Case b at slow_cold, which once stopped on 'timestep too
small', ran through. Case d shows what an event over the eighth and ninth decisions does: its
lanes end with residuals of 0.56 to 2.26 nA, inside the 4 nA row but over the 2 nA stretch in
fast_hot's 30 nA lane, where cases a to c stay within 0.53 nA. A calibration that an event crosses
is repeated.

Channel over mismatch
---------------------

`make mismatch-channel` runs the channel testbench on transistors for 8 mismatch samples at tt
through ``runs/mismatch_channel.toml``. Sample N takes seed N, as every 40-sample row does (read
from each run's deck). Lane 1 (30 nA) opens the deck, so its devices draw the same mismatch as
the lane, cmp_offset and ota_offset testbenches at the same seed. This record was made on commit
9f1dc76, with the extracted array, by ``make mismatch-channel`` (-j 8), beside other runs. The
TIA's input capacitor takes a mismatch draw ahead of the comparator, so the comparators are other
dies than in the record of commit 29f6669 that it replaces; the OTAs are the same.

.. list-table::
   :header-rows: 1

   * - Sample
     - Residual at 1, 30, 60 nA (nA)
     - Final codes at 1, 30, 60 nA
     - Clocks to DONE
   * - 1
     - 0.30, -0.05, -0.05
     - 1, 42, 85
     - 11
   * - 2
     - -0.40, 0.34, 0.10
     - 2, 42, 84
     - 11
   * - 3
     - 0.32, 0.14, 0.14
     - 1, 42, 84
     - 11
   * - 4
     - -0.43, 0.34, 0.43
     - 2, 42, 83
     - 11
   * - 5
     - -0.42, 0.26, 0.27
     - 2, 41, 84
     - 11
   * - 6
     - -0.41, 0.22, 0.04
     - 2, 42, 84
     - 11
   * - 7
     - -0.44, -0.15, -0.20
     - 2, 42, 84
     - 11
   * - 8
     - 0.30, 0.56, -0.22
     - 1, 41, 85
     - 11

Over these samples the residual at 30 nA has a mean of 0.21 nA and a sigma of 0.23 nA (0.38 nA
at 1 nA, 0.22 nA at 60 nA). Every first code was 32 at 30 nA and 96 at 60 nA.

Model against transistors, sample by sample
-------------------------------------------

The ``mismatch`` testbench runs the lane, cmp_offset and swing testbenches at each sample and the
model at 30 nA with the comparator noise seeded by the sample's seed. Its first eight samples from
the CI run of commit 5a3e2d6 are set beside the transistor runs above, seed by seed.

.. list-table::
   :header-rows: 1

   * - Sample
     - OTA offset in place (mV)
     - Comparator threshold in place (mV)
     - Model residual at 30 nA (nA), code
     - Transistor residual at 30 nA (nA), code
     - Difference (nA)
   * - 1
     - 0.425
     - -0.721
     - 0.674, 41
     - -0.055, 42
     - 0.729
   * - 2
     - -0.642
     - -0.727
     - -0.376, 43
     - 0.337, 42
     - -0.712
   * - 3
     - 0.041
     - 0.529
     - 0.132, 42
     - 0.136, 42
     - -0.004
   * - 4
     - -0.549
     - -1.965
     - 0.337, 42
     - 0.342, 42
     - -0.004
   * - 5
     - 1.262
     - -0.408
     - 0.260, 41
     - 0.265, 41
     - -0.005
   * - 6
     - 0.242
     - -1.185
     - 0.220, 42
     - 0.223, 42
     - -0.004
   * - 7
     - 0.788
     - 0.058
     - 0.569, 41
     - -0.154, 42
     - 0.722
   * - 8
     - 1.005
     - -1.500
     - 0.551, 41
     - 0.560, 41
     - -0.009

Five of the eight samples agree within 0.009 nA and end on the same code. Samples 1, 2 and 7 end
one code apart, 0.71 to 0.73 nA, inside the 0.75 nA allowed, so none is a listed miss. The model
draws its comparator noise (0.74 mV rms at VOUT - VCMF, from the static .noise estimate) from the
sample's seed, while ngspice's devices are silent in a transient, so a last decision that lies
within that noise of the threshold can go either way. Whether that is the cause at these three
samples was not checked with the noise off. The model's decision check with its noise off
(decision_codes) agrees on every decision at 1, 30 and 60 nA at the three corners, without
mismatch.
