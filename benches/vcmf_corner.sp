Comparator reference filter: corner frequency from VCM to VCMF, loaded by the comparator's input

* COMPARATOR
* It is not drawn yet, so its schematic netlist is included here. VCMF drives its INN input, whose
* isolation of 92 kohm and 1 pF takes a share of the filter's current near the corner. The
* comparator is held in its reset phase, and INP sits at VCM as VOUT does at balance.
.include $ROOT/build/netlist/comparator.spice
xdut vcm vcmf 0 vcmf
xcmp vout vcmf clk cmp vdd 0 comparator

* SUPPLY, REFERENCES AND CLOCK
vdd vdd 0 {vdd}
vcm vcm_src 0 0.35 ac 1
rcm vcm_src vcm 100
vout vout_src 0 0.35
rout vout_src vout 100
vclk clk_src 0 0
rclk clk_src clk 100

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vcm) v(vcmf)

op
let offset_uv = 1e6 * (v(vcmf) - v(vcm))
echo "vcmf_offset_uv = $&offset_uv"

* TRANSFER FROM VCM TO VCMF
ac dec 50 10k 100meg
let transfer = mag(v(vcmf) / v(vcm))
let corner = transfer[0] / sqrt(2)
let corner_hz = -1
meas ac corner_hz when transfer=$&corner fall=1
if corner_hz <= 0
  echo "error: no -3 dB point"
  quit 1
end
let corner_mhz = corner_hz / 1e6
echo "corner_mhz = $&corner_mhz"
.endc

.end
