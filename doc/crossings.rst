Corner crossings, pore range and mismatch
=========================================

The three corners of the limits file pair slow transistors with a cold, low supply and high
passives, and fast transistors with a hot, high supply and low passives. The runs below take the
other pairings that the specification's ranges allow, the range of pores that a reader can present,
and the channel over mismatch. None of them runs in CI. Every figure comes from ngspice on the
schematic, with the C-only extraction of the DAC unit array in place of its schematic.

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
on commit eec12d2.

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
