# Segnull

Segnull is the current-input channel of a solid-state nanopore reader on IHP SG13G2 with 1.2 V
sg13_lv devices. A resistive-feedback TIA holds the pore's summing node at VCM. When the channel
leaves reset, an on-chip successive-approximation search sets a 7-bit current-sink DAC that takes
the pore's steady baseline out of the summing node, so only the residual and the blockade events
flow through the 5 Mohm feedback resistor.

```
 pore (bench)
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
          |       +---------+                0.75 nA LSB at tt, half-LSB unit
          +-------|+  CMP   |                while searching, 256 reference rows
 VCMF ------------|-        |--- CMP ---+          ^            | REFD
 (VCM, 92 k, cmim) +--------+           v          | B[6:0],    v
                       ^ CLK      [ segnull_sar ]--+ DONE    [ bias ] -> NBIAS
                                    ^ CLK, RST_N
 bias: beta multiplier on rppd with start-up -> OTA reference, NCAS; VGS/rppd feed -> REFD;
       class-AB driver holding REFD at VCM through the gate line NBIAS
```

The DAC's unit array (127 units of 0.5/160 um, the half unit, a cascode for each, dummies) holds
256 reference rows of the same unit and cascode in the same common-centroid column, whose drains
join on REFD. The bias cell feeds REFD with a current of VGS over rppd and returns it to VCM through
4 Mohm, and a class-AB driver moves the units' gate line until REFD sits at VCM, so the LSB is the
feed over 256, a ratio of counts. The array, the OTA, the comparator, the steering switches, the
TIA's passives (Rf, Cf and the input capacitor) and the VCMF filter are drawn by Magic Tcl scripts,
and every testbench simulates their C-only extractions. The bias cell is still a schematic with
estimated wire loads.

A real-number SystemVerilog model of the channel, `model/segnull_channel.sv`, holds the pore, the
TIA as one pole with its offset and the OTA's linear output range, the 127 unit currents and the
half unit, and the comparator with its threshold and noise, around the unchanged
`rtl/segnull_sar.sv`. Its parameters come from the lane, cmp_offset and swing testbenches at the
same corner or mismatch sample.
The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

![DAC unit array](doc/layout_dac_array.png)

## Results

Figures from `.ci/run` on a clean clone of commit a867177 (2026-12-23), with an empty HOME. Every
testbench simulates the C-only extractions of the drawn leaves: the DAC unit array with its 256
reference rows, the OTA, the comparator, the steering switches, the TIA's passives and the VCMF
filter. The bias cell is a schematic with estimated wire loads (marked "extracted leaves, bias
schematic"). Noise is a static estimate from .noise with the comparator held in its reset phase,
since ngspice has no periodic noise analysis. Model rows come from the real-number model fed by
transistor testbenches at the same corner or sample.

| Row | Limit | tt | slow_cold | fast_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| residual_1 (nA) | -4 to 4 | 0.27 | 0.28 | 0.28 | extracted leaves, bias schematic | met |
| residual_30 (nA) | -4 to 4 | -0.13 | 0.28 | 0.27 | extracted leaves, bias schematic | met |
| residual_60 (nA) | -4 to 4 | -0.28 | -0.18 | 0.46 | extracted leaves, bias schematic | met |
| cal_clocks | at most 12 | 11 | 11 | 11 | extracted leaves, bias schematic | met |
| residual stretch rows (nA) | -2 to 2 | 0.28 worst | 0.28 worst | 0.46 worst | extracted leaves, bias schematic | met |
| residual_sigma (nA), 40 samples at tt | at most 1.2 | 0.43 |  |  | model fed by extracted leaves, bias schematic | met |
| event_gain_typ (Mohm) | 4.5 to 5.5, tt only | 4.94 |  |  | extracted leaves, bias schematic | met |
| event_gain (Mohm) | 3.0 to 7.5 | 4.94 | 6.53 | 3.36 | extracted leaves, bias schematic | met |
| supply_current (uA) | at most 80, tt only | 48.8 |  |  | extracted leaves, bias schematic | met |
| dac_dnl (LSB) | at most 0.5 | 0.0032 | 0.0002 | 0.0363 | extracted leaves, bias schematic | met |
| dac_dnl_mismatch (LSB), 40 samples at tt | at most 0.5 | 0.31 worst |  |  | extracted leaves, bias schematic | met |
| dac_full_scale (nA) | at least 60 | 95.3 | 91.8 | 99.0 | extracted leaves, bias schematic | met |
| bandwidth (kHz) | at least 50 | 125.9 | 84.8 | 207.6 | extracted leaves, bias schematic | met |
| phase_margin (deg) | at least 55 | 90.3 | 91.7 | 85.0 | extracted leaves, bias schematic | met |
| noise (pA rms), static .noise estimate | at most 50 | 38.1 | 37.0 | 40.8 | extracted leaves, bias schematic | met |
| noise_stretch (pA rms) | at most 40 | 38.09 | 37.00 | 40.85 | extracted leaves, bias schematic | missed at fast_hot (stretch, gates nothing) |
| startup (us) | at most 200 | 79.0 | 68.8 | 139.7 | extracted leaves, bias schematic | met |
| model_agreement (nA) | at most 0.75 | 0.0055 | 0.0053 | 0.0101 | model against extracted leaves, bias schematic | met |
| logic_failures | 0 | 0 |  |  | Icarus | met |
| logic_unknowns | 0 | 0 |  |  | Icarus | met |
| flow_setup_slow, flow_setup_fast (ns) | at least 0 | 99.134, 99.524 |  |  | routed | met |
| flow_hold_slow, flow_hold_fast (ns) | at least 0 | 0.391, 0.134 |  |  | routed | met |
| flow_route | 0 | 0 |  |  | routed | met |

The project's own rows, from the same run:

| Row | Limit | tt | slow_cold | fast_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| comparator_read_errors | 0 | 0 | 0 | 0 | extracted leaves, bias schematic | met |
| comparator_decision (ns) | at most 200 | 14 | 18 | 13 | extracted leaves, bias schematic | met |
| comparator_kickback (nA) | at most 0.2 | 0.002 | 0.002 | 0.017 | extracted leaves, bias schematic | met |
| reset_margin_60 (mV) | at least 20 | 56 | 66 | 30 | extracted leaves, bias schematic | met |
| ota_output_floor (V) | at most 0.15 | 0.24 | 0.20 | 0.29 | extracted leaves, bias schematic | missed, three attempts recorded (pending) |
| half_lsb (LSB) | 0.4 to 0.6 | 0.496 | 0.499 | 0.487 | extracted leaves, bias schematic | met |
| dac_lsb (nA) | 0.735 to 0.765, tt | 0.7503 |  |  | extracted leaves, bias schematic | met |
| dac_ref_pm (deg), worst of the line as drawn, 35 pF more and scaled to 60 pF | at least 55 | 67.9 | 61.2 | 74.9 | extracted leaves, bias schematic | met |
| rf_noise_ratio | 0.99 to 1.01 | 1.0007 | 1.0011 | 1.0004 | extracted leaves, bias schematic | met |
| first_code_30 | 32 | 32 | 32 | 32 | extracted leaves, bias schematic | met |
| first_code_60 | 96, tt and slow_cold | 96 | 96 |  | extracted leaves, bias schematic | met |
| phase_margin_pore (deg) | at least 55 | 68.8 | 73.5 | 69.1 | extracted leaves, bias schematic | met |
| bandwidth_pore (kHz) | at least 50 | 94.5 | 65.8 | 148.3 | extracted leaves, bias schematic | met |
| decision_codes | 0 | 0 | 0 | 0 | model against extracted leaves, bias schematic | met |
| decision_vout (mV) | at most 0.5 | 0.30 | 0.31 | 0.08 | model against extracted leaves, bias schematic | met |
| ota_offset_sigma (mV), 40 samples at tt | at most 1 | 0.65 |  |  | extracted leaves, bias schematic | met |
| cmp_offset_sigma (mV), 40 samples at tt | at most 2 | 0.92 |  |  | extracted leaves, bias schematic | met |

Each drawn leaf has a configuration of its own (`signoff/LEAF.toml`) with DRC in the kit's KLayout
deck, LVS, C-only extraction and one row on the leaf alone, from its extraction. Every one ended in
SIGNOFF PASS in the same run. The DAC configuration also catches its two planted layout faults: an
MSB unit wired to bit 5 (LVS) and the units drawn in bit order without the common centroid
(array_gradient_dnl).

| Leaf | Row | Limit | tt | slow_cold | fast_hot | Area (um2) | Wiring (fF) |
|---|---|---|---|---|---|---|---|
| ota | GBW into the TIA's load (MHz) | at least 12 | 18.4 | 13.4 | 23.5 | 3441 | 349 |
| comparator | decision time at 0.5 mV (ns) | at most 200 | 14.3 | 18.4 | 13.3 | 3378 | 101 |
| dac_steer | leakage into IIN at code 0 (pA) | at most 10 | 0.036 | 0.007 | 0.284 | 274 | 36 |
| tia_passives | pole of Rf and Cf (kHz) | 70 to 210 | 115.3 | 78.3 | 190.6 | 4617 | 233 |
| vcmf | VCM to VCMF corner (MHz) | 0.40 to 1.13 | 0.639 | 0.446 | 1.025 | 1140 | 19 |
| dac_array | array DNL (LSB) | at most 0.5 | 0.0001 | 0.0001 | 0.0001 | 117624 | 11285 |
| dac_array | array DNL under 1 K gradients, tt (LSB) | at most 0.5 | 0.0137 |  |  | 117624 | 11285 |

Figures that the same run prints and no row holds:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| clock spur on VOUT after DONE, peak to peak (mV) | 5.65 | 3.79 | 9.92 |
| clock spur, rms (mV) | 0.364 | 0.353 | 0.487 |
| clock spur at 100 kHz (mV) | 0.204 | 0.313 | 0.116 |
| clock spur referred to IIN, rms (pA) | 74 | 54 | 145 |
| IIN noise per nV/rtHz on VCM against the electrode (pA rms) | 0.481 | 0.480 | 0.486 |
| VCM noise that the 50 pA row leaves (nV/rtHz) | 67.3 | 70.0 | 59.3 |
| VCM noise that the 40 pA stretch leaves (nV/rtHz) | 25.4 | 31.7 | none |
| 1 nA step overshoot at the worst pore (%) | 0.044 | 0.026 | 0.006 |
| DAC reference share of the noise (pA rms) | 0.9 | 4.0 | 3.3 |
| DAC LSB (nA) | 0.7503 | 0.7226 | 0.7799 |
| gate line, as drawn (pF) | 121 | 109 | 136 |
| gate-line loop crossover, line as drawn (kHz) | 4.2 | 5.7 | 2.8 |

Every noise figure is a total over 100 Hz to 50 kHz on a 100 Hz grid. The reference share is the
size of the difference between the noise and the noise with the gate line held at AC ground; at tt
and fast_hot the second is the larger, by 0.01 and 0.13 pA.

The pore range of phase_margin_pore and bandwidth_pore is every combination of Rs of 0, 5, 20, 50
and 100 kohm, 5, 10 and 15 pF and 0 and 1 pF on VOUT; IIN carries 0.5 pF of cmim inside the IP for
it. The LSB is the feed's current over 256 reference rows of the unit's own device, a ratio of
counts, and it follows VGS over rppd with the corners. decision_codes and decision_vout set the
model against its own channel run decision by decision, with the model's comparator noise off.
`make sweep` (commit 4baff48, before the leaves were drawn, doc/model_sweep.csv) runs the model
with its comparator's decision noise every 0.25 nA from 0 to 60 nA: the worst residual is 0.75,
0.67 and 0.87 nA at tt, slow_cold and fast_hot, none over 2 nA and no case failed.

All four planted faults of the channel were caught: the swapped OTA inputs by phase_margin, the
swapped DONE on the half unit by half_lsb, the OTA input pair at minimum size by residual_sigma, and
the step table that repeats 16 by logic_failures. The two circuit faults on drawn leaves patch the
layout script and the schematic alike. `make test` took 57 min 55 s of wall time and 316.1 CPU-minutes of
user time on 8 cores, with nothing else running, and the configurations ran side by side. That is
over the 30 minutes and 150 CPU-minutes that CI must keep to, and at the same CPU time a machine of
2 cores would need about 158 minutes, over the two hours at which CI stops. The saving that pays
for the drawn leaves is still to be found. The run of 0e8bdb1, with the same circuits, took 36 min
46 s and 189.4 CPU-minutes on this machine. In this run the channel and comparator testbenches,
whose decks did not change, and the model ran 47 to 71% longer a corner, read from the files'
times in the run folders: the channel 19.4 to 20.6 minutes against 12.8 to 14.0, the model 17.3
to 18.2 against 11.3 to 11.7 and the comparator 11.8 to 12.1 against 6.9 to 7.6. The noise
testbench's new grid took 141 CPU-seconds alone at tt against 139 before it.
doc/design_notes.rst keeps the time of each testbench.

Only `SIGNOFF PASS` is signed off. The channel is at `SIGNOFF OPEN`: every binding row that is not
met stands in `signoff/pending` with its reason, and CI prints that list. It holds the OTA's output
floor (recorded out of reach), the reset margin at the crossing of tt with res and cap at wcs
(6.9 mV against 20 mV; its mend at the cause, a first code above 64, would change the locked
first-code rows), the bias cell, which is not drawn yet, and the records to be rerun on the
extracted leaves. The corner crossings, the pore cases, the channel over 8 mismatch samples and the
model's decision cases were last run on commit 9b71712, before the other leaves were drawn
([doc/crossings.rst](doc/crossings.rst), [doc/model_decisions.rst](doc/model_decisions.rst)).

## Commands

```
make channel           # the whole channel at typical: calibrates 1, 30 and 60 nA
make test              # netlists, DAC layout, logic and measurement tests, signoff runs
                       # (side by side, logs in build/logs), plots
make layout            # build/gds/CELL.gds of every drawn leaf from layout/*.tcl
make logic-bench       # the logic testbench and the reset test around the model (Icarus)
make flow              # the search logic through the OpenROAD flow into build/flow
make sweep             # outside CI: the model every 0.25 nA from 0 to 60 nA at the three
                       # corners, recorded in doc/model_sweep.csv
make model-cases       # outside CI: the model testbench's near-threshold and clipped-reset
                       # cases at the three corners (doc/model_decisions.rst)
make plots             # the datasheet plots from a signoff run (PLOT_RUN) into PLOT_OUT
make crossings         # outside CI: block testbenches and the channel at the corner crossings,
                       # and the pore-range cases at the three corners (doc/crossings.rst)
make mismatch-channel  # outside CI: the channel on 8 mismatch samples at tt (doc/crossings.rst)
```

`.ci/run` installs what the tests and the plot script import and runs `make test`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with d_cosim and Icarus's ivlng | every testbench |
| xschem | netlists the leaf cells |
| Magic | draws the leaf cells with the kit's device generator, and extracts them for signoff |
| Netgen, KLayout | LVS and the kit's DRC deck, run by signoff |
| Icarus Verilog 13, Verilator, Yosys with read_slang | the search logic and the channel model |
| OpenROAD with the flow under `$FLOW_HOME` | places and routes the search logic on sg13g2_stdcell |
| IHP SG13G2 under `$PDK_ROOT` | models, sg13g2_stdcell |
| Python 3 with numpy, pytest and matplotlib, KLayout's Python module | measurements, the model's scripts, the datasheet plots |

## Ports

| Port | Direction | Description |
|---|---|---|
| IIN | inout | summing node, to the pore electrode |
| VOUT | output | TIA output, near VCM when calibrated. External load at most 1 pF |
| VCM | input | 0.35 V reference. It sources the dumped DAC current, up to 0.12 uA at fast_hot |
| CLK | input | 100 kHz. The comparator decides on the rising edge |
| CMP | output | high when VOUT is above VCMF, held through the low phase |
| B[6:0] | input | DAC code, B6 the MSB, from kit buffer cells |
| DONE | input | steers the half-LSB unit away once the search ends |
| VDD, VSS | supply | 1.08 to 1.32 V |

The search logic, `rtl/segnull_sar.sv`, has CLK, RST_N and CMP in and CODE[6:0] and DONE out. It
moves on the falling edge of CLK. After a two-flop synchroniser on the release of RST_N it makes
eight add-or-subtract decisions with steps 32, 16, 8, 4, 4, 2, 1, 1 from code 64, then a ninth
that adds 1 or holds, and raises DONE. DONE comes at most 11 periods after RST_N rises.

## Layout of the repository

| Path | Content |
|---|---|
| `xschem/` | leaf cells: ota, comparator, dac_array, dac_steer, tia_passives, vcmf, bias |
| `spice/` | tia, dac (the array and its steering) and the channel top, segnull |
| `layout/` | a Magic script for each drawn leaf, and the script that adds rhigh's marker layers to the GDS |
| `rtl/` | the search logic and the three-channel wrapper that the channel testbench co-simulates |
| `model/` | the real-number channel model, its parameter, run and sweep scripts, the logic testbench's command |
| `flow/` | the OpenROAD flow's configuration, SDC and its one script |
| `benches/` | ngspice testbenches, the command testbenches and their measurement scripts |
| `tests/` | tests of the scripts, the logic testbenches, planted faults, pore cases and typical model parameters |
| `signoff/` | the channel's configuration, the locked limits copy, one configuration for each drawn leaf and the pending list |
| `runs/` | configurations for runs outside CI: corner crossings, the mismatch channel, the model sweep and the model's cases |
| `doc/` | datasheet, design review, design notes, crossing and mismatch records, the model's decision record, the records of the attempts on an unmet row, the model sweep, plots |
