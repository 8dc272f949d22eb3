Segnull DAC unit array: bit currents with a temperature gradient across its rows

* BIAS AND ARRAY
* The array's netlist, with a temperature offset on every row, comes from benches/gradient.py.
.include $ROOT/build/netlist/bias.spice
xbias iota nbias ncas refd vcm vdd 0 bias
xarray nbias ncas y0 y1 y2 y3 y4 y5 y6 yh refd 0 dac_array
vcm vcm_src 0 0.35
rcm vcm_src vcm 100

* OTA ON IOTA
.include $ROOT/build/netlist/ota.spice
xota hold ota_out ota_out iota vdd 0 ota

* SUPPLY AND HELD DRAINS
vdd vdd 0 {vdd}
vhold hold 0 0.35
r0 hold y0 1k
r1 hold y1 1k
r2 hold y2 1k
r3 hold y3 1k
r4 hold y4 1k
r5 hold y5 1k
r6 hold y6 1k
rh hold yh 1k

.option method=gear reltol=1e-4

.control
set num_threads=1
op
let bit0 = (v(hold) - v(y0)) / 1k
let bit1 = (v(hold) - v(y1)) / 1k
let bit2 = (v(hold) - v(y2)) / 1k
let bit3 = (v(hold) - v(y3)) / 1k
let bit4 = (v(hold) - v(y4)) / 1k
let bit5 = (v(hold) - v(y5)) / 1k
let bit6 = (v(hold) - v(y6)) / 1k
let full = (bit0 + bit1 + bit2 + bit3 + bit4 + bit5 + bit6) * 1e9
if full lt 10
  echo "ERROR: the bias did not start in the operating point"
  quit 1
end
echo "bit0_a = $&bit0"
echo "bit1_a = $&bit1"
echo "bit2_a = $&bit2"
echo "bit3_a = $&bit3"
echo "bit4_a = $&bit4"
echo "bit5_a = $&bit5"
echo "bit6_a = $&bit6"
.endc

.end
