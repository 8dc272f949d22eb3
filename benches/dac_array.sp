Segnull DAC unit array: bit currents from the on-chip bias, summed over every code

* BIAS AND ARRAY
* The bias cell is not drawn yet, so its schematic netlist is included here.
.include $ROOT/build/netlist/bias.spice
xbias iota nbias ncas refd vcm vdd 0 bias
xarray nbias ncas y0 y1 y2 y3 y4 y5 y6 yh refd 0 dac_array
vcm vcm_src 0 0.35
rcm vcm_src vcm 100

* OTA ON IOTA
* The OTA is not drawn either. It loads IOTA with its bias diode, and runs as a follower of the
* held drain voltage.
.include $ROOT/build/netlist/ota.spice
xota hold ota_out ota_out iota vdd 0 ota

* SUPPLY AND HELD DRAINS
* Every cascode drain is held at VCM, where the steering pairs put it.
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

* BIT CURRENTS
op
let bit0 = (v(hold) - v(y0)) / 1k
let bit1 = (v(hold) - v(y1)) / 1k
let bit2 = (v(hold) - v(y2)) / 1k
let bit3 = (v(hold) - v(y3)) / 1k
let bit4 = (v(hold) - v(y4)) / 1k
let bit5 = (v(hold) - v(y5)) / 1k
let bit6 = (v(hold) - v(y6)) / 1k
let half = (v(hold) - v(yh)) / 1k
let full = (bit0 + bit1 + bit2 + bit3 + bit4 + bit5 + bit6) * 1e9
echo "op: nbias $&v(nbias) V, ncas $&v(ncas) V, full scale $&full nA"
if full lt 10
  echo "ERROR: the bias did not start in the operating point"
  quit 1
end

* EVERY CODE
* The codes get a plot of their own, so that wrdata writes them as its first column. The bit
* currents cross into it as set variables.
set i0 = $&bit0
set i1 = $&bit1
set i2 = $&bit2
set i3 = $&bit3
set i4 = $&bit4
set i5 = $&bit5
set i6 = $&bit6
set ih = $&half
setplot new
let code = vector(128)
setscale code
let sink = $i0 * (code - 2 * floor(code / 2))
let sink = sink + $i1 * (floor(code / 2) - 2 * floor(code / 4))
let sink = sink + $i2 * (floor(code / 4) - 2 * floor(code / 8))
let sink = sink + $i3 * (floor(code / 8) - 2 * floor(code / 16))
let sink = sink + $i4 * (floor(code / 16) - 2 * floor(code / 32))
let sink = sink + $i5 * (floor(code / 32) - 2 * floor(code / 64))
let sink = sink + $i6 * floor(code / 64)
wrdata dac_codes.txt sink

* HALF UNIT AT CODE 64, DONE LOW THEN HIGH
setplot new
let done = vector(2)
setscale done
let with_half = $i6 + $ih * (1 - done)
wrdata dac_half.txt with_half
.endc

.end
