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
 bias: beta multiplier on rppd with start-up -> OTA reference, NBIAS, NCAS
```

## Results

Every figure below is from the schematic (no block is drawn yet), from the run named under the
table. The model and the extracted DAC are not built yet.

RESULTS_TABLE

Only `SIGNOFF PASS` is signed off. The channel is at `SIGNOFF OPEN`: every binding row that is not
built or not met stands in `signoff/pending` with its reason, and CI prints that list.

## Commands

```
make channel     # the whole channel at typical: calibrates 1, 30 and 60 nA
make test        # netlists, search-logic tests, measurement tests, then signoff run
```

`.ci/run` installs what the tests import and runs `make test`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with d_cosim and Icarus's ivlng | every testbench |
| xschem | netlists the leaf cells |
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
| `xschem/` | leaf cells: ota, comparator, dac, bias |
| `spice/` | tia, vcmf and the channel top, segnull |
| `rtl/` | the search logic and the three-channel wrapper that the channel testbench co-simulates |
| `benches/` | ngspice testbenches and their measurement scripts |
| `tests/` | tests of the measurement scripts, the search sweep, planted faults |
| `signoff/` | the configuration, the locked limits copy and the pending list |
| `doc/` | design review and design notes |
