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
          |       +---------+                0.75 nA LSB, half-LSB unit
          +-------|+  CMP   |                while searching
 VCMF ------------|-        |--- CMP ---+          ^
 (VCM, 100 k, cmim)+--------+           v          | B[6:0], DONE
                       ^ CLK      [ segnull_sar ]--+
                                    ^ CLK, RST_N
 bias: beta multiplier on rppd with start-up, degenerated PMOS mirrors -> OTA reference, NBIAS, NCAS
```

The DAC's unit array (127 units of 0.5/160 um, the half unit, a cascode for each, dummies) is
drawn in Magic Tcl, common-centroid in one column about the bit 0 row, and every testbench
simulates its C-only extraction. The steering switches, the bias, the OTA and the comparator are
simulated as schematics with estimated wire loads.

![DAC unit array](doc/dac_layout.png)

## Results

Every figure below is from the schematic (no block is drawn yet), from the run named under the
table. The model and the extracted DAC are not built yet.

Figures from `.ci/run` on a clean clone of commit 1fb657a (2026-12-20), all on the schematic.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| residual_1 (nA) | -4 to 4 | 0.28 | 0.32 | 0.13 | met |
| residual_30 (nA) | -4 to 4 | 0.34 | 0.27 | -0.18 | met |
| residual_60 (nA) | -4 to 4 | -0.18 | -0.25 | 0.44 | met |
| cal_clocks | at most 12 | 11 | 11 | 11 | met |
| residual stretch rows (nA) | -2 to 2 | 0.34 worst | 0.32 worst | 0.44 worst | met |
| event_gain_typ (Mohm) | 4.5 to 5.5, tt only | 4.94 | | | met |
| event_gain (Mohm) | 3.0 to 7.5 | 4.94 | 6.54 | 3.36 | met |
| supply_current (uA) | at most 80, tt only | 38.8 | | | met |
| dac_dnl (LSB) | at most 0.5 | 0.003 | 0.000 | 0.032 | met |
| dac_dnl_mismatch (LSB), 40 samples at tt | at most 0.5 | 0.33 worst | | | met |
| dac_full_scale (nA) | at least 60 | 93.7 | 87.4 | 119.2 | met |
| bandwidth (kHz) | at least 50 | 126.3 | 85.4 | 189.1 | met |
| phase_margin (deg) | at least 55 | 89.7 | 100.1 | 77.0 | met |
| noise (pA rms) | at most 50 | 47.5 | 48.4 | 46.5 | met |
| noise_stretch (pA rms) | at most 40 | 47.5 | 48.4 | 46.5 | missed (stretch) |
| startup (us) | at most 200 | 13.0 | 20.9 | 8.6 | met |
| residual_sigma, model_agreement | | | | | not built (pending) |
| logic and flow rows | | | | | not built (pending) |

The project's own rows, from the same run:

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| comparator_read_errors | 0 | 0 | 0 | 0 | met |
| comparator_decision (ns) | at most 200 | 14 | 17 | 13 | met |
| comparator_kickback (nA) | at most 0.2 | 0.005 | 0.005 | 0.027 | met |
| reset_vout_60 (V) | at least 0.15 | 0.291 | 0.251 | 0.354 | met |
| ota_output_floor (V) | at most 0.15 | 0.24 | 0.22 | 0.26 | missed (pending) |

In the same run the search took the code from 64 to 32 at 30 nA and to 96 at 60 nA on its first
decision at tt, and the lone copy of Rf in the noise testbench showed 0.98 of its 4kT/R. The DAC
reference contributes 25 to 33 pA of the noise (`reference_share_pa`).

Only `SIGNOFF PASS` is signed off. The channel is at `SIGNOFF OPEN`: every binding row that is not
built or not met stands in `signoff/pending` with its reason, and CI prints that list.

## Commands

```
make channel           # the whole channel at typical: calibrates 1, 30 and 60 nA
make test              # netlists, DAC layout, search-logic tests, measurement tests, signoff run
make layout            # build/gds/dac_array.gds from layout/dac.tcl
make plot              # doc/dac_layout.png, with KLayout's Python module ($PYTHON_EXE)
make crossings         # outside CI: block testbenches and the channel at the corner crossings,
                       # and the pore-range cases at the three corners (doc/crossings.rst)
make mismatch-channel  # outside CI: the channel on 8 mismatch samples at tt (doc/crossings.rst)
```

`.ci/run` installs what the tests import and runs `make test`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with d_cosim and Icarus's ivlng | every testbench |
| xschem | netlists the leaf cells |
| Magic | draws the DAC unit array with the kit's device generator, and extracts it for signoff |
| Netgen, KLayout | LVS and the kit's DRC deck, run by signoff; KLayout's Python module draws the layout plot |
| Icarus Verilog 13, Verilator, Yosys with read_slang | the search logic |
| IHP SG13G2 under `$PDK_ROOT` | models, sg13g2_stdcell |
| Python 3 with numpy and pytest | waveform measurements and their tests |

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
| `xschem/` | leaf cells: ota, comparator, dac_array, dac_steer, bias |
| `spice/` | tia, vcmf, dac (the array and its steering) and the channel top, segnull |
| `layout/` | the Magic script of the DAC unit array and its plot script |
| `rtl/` | the search logic and the three-channel wrapper that the channel testbench co-simulates |
| `benches/` | ngspice testbenches and their measurement scripts |
| `tests/` | tests of the measurement scripts, the search sweep, planted faults, pore cases |
| `signoff/` | the channel's configuration, the locked limits copy, the DAC array's configuration and the pending list |
| `runs/` | configurations for runs outside CI: corner crossings and the mismatch channel |
| `doc/` | design review, design notes, crossing and mismatch records, the layout plot |
