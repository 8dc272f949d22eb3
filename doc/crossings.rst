Corner crossings, pore range and mismatch
=========================================

The three corners of the limits file pair slow transistors with a cold, low supply and high
passives, and fast transistors with a hot, high supply and low passives. The runs below take the
other pairings that the specification's ranges allow, the range of pores that a reader can present,
and the channel over mismatch. None of them runs in CI.

Every run below was made on commit 9b71712, the DAC reference of unit rows with the extracted DAC
unit array and the schematics of every other leaf, before the other leaves were drawn. Every figure
comes from ngspice on that netlist, except the model's residuals in the last table, which come
from the model.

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

The first step of `make crossings` (``signoff sim runs/crossings.toml --samples 0 -j 8 --out
build/crossings/blocks --corner fast_hot_low,slow_cold_high,typical_rc_wcs,typical_rc_bcs tia ota
comparator comparator_reads dac dac_ref noise startup``).

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_hot_low
     - slow_cold_high
     - typical_rc_wcs
     - typical_rc_bcs
   * - bandwidth (kHz)
     - 200.2
     - 85.5
     - 89.6
     - 188.2
   * - phase margin (deg)
     - 81.6
     - 97.3
     - 96.2
     - 82.9
   * - worst phase margin over the pore range (deg)
     - 71.1
     - 66.3
     - 69.1
     - 71.6
   * - lowest bandwidth over the pore range (kHz)
     - 139.9
     - 69.2
     - 71.1
     - 132.9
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
     - 0.314
     - 0.272
     - 0.247
     - 0.336
   * - reset margin (mV, at least 20)
     - 54
     - 32
     - 7
     - 96
   * - comparator read errors
     - 0
     - 0
     - 0
     - 0
   * - comparator decision (ns)
     - 15.7
     - 13.0
     - 14.0
     - 14.0
   * - comparator kickback (nA)
     - 0.015
     - 0.006
     - 0.012
     - 0.024
   * - DAC DNL (LSB)
     - 0.0069
     - 0.0017
     - 0.0038
     - 0.0029
   * - DAC full scale (nA)
     - 96.4
     - 93.6
     - 84.1
     - 109.6
   * - DAC LSB (nA)
     - 0.759
     - 0.737
     - 0.662
     - 0.863
   * - half unit (LSB)
     - 0.492
     - 0.498
     - 0.496
     - 0.497
   * - reference loop phase margin (deg)
     - 76.3
     - 57.3
     - 67.6
     - 69.1
   * - noise (pA rms)
     - 40.0
     - 35.9
     - 37.0
     - 37.5
   * - Rf noise over 4kT/R
     - 0.978
     - 0.979
     - 0.979
     - 0.978
   * - start-up (us)
     - 153.6
     - 90.5
     - 93.4
     - 61.5

Every block works at every crossing. The misses are these:

- reset_margin_60 at typical_rc_wcs, 6.9 mV against 20 mV. Rf is 6.2 Mohm there while the LSB is
  at its lowest (0.662 nA), so code 64 with the half unit leaves about 18 nA through Rf and VOUT at
  reset sits 7 mV above the OTA's floor. The search still starts there and the channel calibrates
  at this crossing (below). The case is listed in ``signoff/pending``.
- ota_output_floor, as at every corner (listed).
- dac_lsb is printed outside 0.735 to 0.765 nA at the two typical_rc crossings (0.662 and
  0.863 nA), because the LSB is set by VGS over rppd. The row is held at tt only, with that reason.

noise_stretch at fast_hot_low is missed. Its record, 39.97 pA, integrates only from 100 Hz to 47.9
kHz, the last point of the decade sweep that the noise testbench used then. At fast_hot the whole
band gives 2.7% more than that sweep (40.85 against 39.76 pA, CI runs of a867177 and 0e8bdb1,
extracted leaves, bias schematic), which, scaled by hand, puts fast_hot_low near 41.1 pA. The Rf
noise ratios of 0.978 and 0.979 above are the same band cut, sqrt(47763/49900) = 0.978, and lie
outside the row's present 0.99 to 1.01. The reference loop keeps 57 degrees at slow_cold_high.

Whole channel
~~~~~~~~~~~~~

The second step of `make crossings` (``signoff sim runs/crossings.toml --samples 0 -j 8 --out
build/crossings/channel --corner fast_hot_low,slow_cold_high,typical_rc_wcs,typical_rc_bcs
channel``).

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_hot_low
     - slow_cold_high
     - typical_rc_wcs
     - typical_rc_bcs
   * - residual at 1 nA (nA)
     - 0.31
     - 0.27
     - 0.36
     - 0.15
   * - residual at 30 nA (nA)
     - 0.40
     - 0.37
     - 0.09
     - 0.55
   * - residual at 60 nA (nA)
     - -0.02
     - -0.00
     - 0.16
     - 0.20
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
     - 63.4
     - 40.3
     - 44.1
     - 54.8
   * - first code at 30 nA
     - 32
     - 32
     - 32
     - 32
   * - first code at 60 nA
     - 96
     - 96
     - 96
     - 96
   * - final codes at 1, 30 and 60 nA
     - 1, 39, 79
     - 1, 40, 81
     - 1, 45, 90
     - 1, 34, 69

The channel calibrates at every crossing in 11 clocks, within 0.55 nA.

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
     - 12.49, 32.84, 53.95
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

Case c sits on the static thresholds at tt between codes 16 and 17, 43 and 44, and 71 and 72, found
by ``threshold_baseline`` of ``benches/model.py`` from the model parameters of the CI run of
commit 35dcc7e (LSB 0.750 nA). Case d puts an event over the eighth and ninth decisions.

The third step of `make crossings` (``signoff sim runs/crossings.toml --samples 0 -j 8 --out
build/crossings/pores --corner tt,slow_cold,fast_hot pore_range_a pore_range_b pore_range_c
pore_range_d``).

.. list-table::
   :header-rows: 1

   * - Case, corner
     - Residuals by lane (nA)
     - Final codes
     - Clocks from the last release
   * - a, tt
     - -0.30, 0.35, 0.37
     - 6, 31, 62
     - 11
   * - a, slow_cold
     - -0.14, 0.49, -0.05
     - 6, 32, 65
     - 11
   * - a, fast_hot
     - 0.36, 0.27, 0.13
     - 5, 30, 60
     - 11
   * - b, tt
     - 0.27, 0.19, -0.26
     - 1, 51, 80
     - 11
   * - b, slow_cold
     - 0.29, 0.19, -0.15
     - 1, 53, 83
     - 11
   * - b, fast_hot
     - 0.29, 0.24, 0.46
     - 1, 49, 76
     - 11
   * - c, tt
     - -0.30, 0.45, 0.44
     - 17, 43, 71
     - 11
   * - c, slow_cold
     - 0.17, 0.22, 0.28
     - 17, 45, 74
     - 11
   * - c, fast_hot
     - 0.01, -0.02, -0.09
     - 16, 42, 69
     - 11
   * - d, tt
     - 1.28, 1.68, 0.57
     - 12, 38, 66
     - 11
   * - d, slow_cold
     - 1.62, 1.30, 0.99
     - 12, 40, 68
     - 11
   * - d, fast_hot
     - 0.98, 0.58, 1.76
     - 12, 38, 62
     - 11

Every run finished, and every lane calibrated in 11 clocks from the last release. Cases a to c
stay within 0.50 nA at every corner. At tt, case c ends on 17, 43 and 71, one side or the other of
each threshold, with residuals of -0.30, 0.45 and 0.44 nA. Case d shows what an event over the
eighth and ninth decisions does: its lanes end 0.57 to 1.76 nA high, inside the 4 nA row, and
over the 2 nA stretch nowhere. The event is taken for part of the baseline, which the redundancy
of the early steps cannot absorb, so a calibration that an event crosses is repeated.

Channel over mismatch
---------------------

`make mismatch-channel` runs the channel testbench on transistors for 8 mismatch samples at tt
through ``runs/mismatch_channel.toml``. Sample N takes seed N, as every 40-sample row does. Lane 1
(30 nA) opens the deck, so its devices draw the same mismatch as the lane, cmp_offset and
ota_offset testbenches at the same seed.

.. list-table::
   :header-rows: 1

   * - Sample
     - Residual at 1, 30, 60 nA (nA)
     - Final codes at 1, 30, 60 nA
     - Clocks to DONE
   * - 1
     - -0.46, -0.13, -0.13
     - 2, 40, 80
     - 11
   * - 2
     - 0.29, -0.56, -0.21
     - 1, 41, 81
     - 11
   * - 3
     - 0.28, -0.05, -0.14
     - 1, 40, 80
     - 11
   * - 4
     - -0.46, -0.28, -0.17
     - 2, 40, 80
     - 11
   * - 5
     - 0.27, -0.18, 0.05
     - 1, 40, 79
     - 11
   * - 6
     - 0.27, 0.25, 0.31
     - 1, 39, 79
     - 11
   * - 7
     - 0.29, -0.19, 0.08
     - 1, 40, 80
     - 11
   * - 8
     - -0.47, -0.01, 0.16
     - 2, 40, 79
     - 11

Over these samples the residual at 30 nA has a mean of -0.14 nA and a sigma of 0.23 nA
(0.38 nA at 1 nA, 0.19 nA at 60 nA). Every first code was 32 at 30 nA and 96 at 60 nA.

Model against transistors, sample by sample
-------------------------------------------

The ``mismatch`` testbench runs the lane, cmp_offset and swing testbenches at each sample and the
model at 30 nA with the comparator noise seeded by the sample's seed. Its first eight samples
(``signoff sim signoff/segnull.toml mismatch --corner tt --samples 8 -j 3`` on the same commit)
are set beside the transistor runs above, seed by seed.

.. list-table::
   :header-rows: 1

   * - Sample
     - OTA offset in place (mV)
     - Comparator threshold in place (mV)
     - Model residual at 30 nA (nA), code
     - Transistor residual at 30 nA (nA), code
     - Difference (nA)
   * - 1
     - 1.071
     - 0.687
     - -0.130, 40
     - -0.127, 40
     - -0.002
   * - 2
     - -0.177
     - 0.844
     - -0.560, 41
     - -0.565, 41
     - 0.004
   * - 3
     - -0.354
     - -0.096
     - -0.051, 40
     - -0.052, 40
     - 0.001
   * - 4
     - 1.011
     - 1.155
     - -0.276, 40
     - -0.276, 40
     - -0.000
   * - 5
     - 0.441
     - 0.531
     - -0.178, 40
     - -0.176, 40
     - -0.002
   * - 6
     - 1.511
     - -0.095
     - 0.247, 39
     - 0.250, 39
     - -0.002
   * - 7
     - 0.943
     - 0.217
     - 0.501, 39
     - -0.188, 40
     - 0.689
   * - 8
     - 0.408
     - -0.249
     - -0.015, 40
     - -0.013, 40
     - -0.003

Seven of the eight samples end on the same code and agree within 0.004 nA. Sample 7 ends one code
apart, 0.69 nA, inside the 0.75 nA allowed, so it is not a listed miss. The model draws its
comparator noise (0.74 mV rms at VOUT - VCMF) from the sample's seed, while ngspice's devices are
silent in a transient, so a last decision that lies within that noise of the threshold can go
either way. The model's decision check with its noise off (decision_codes) agrees on every decision
at 1, 30 and 60 nA at the three corners, without mismatch (doc/model_decisions.rst).
