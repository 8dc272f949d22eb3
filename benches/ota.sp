OTA open loop in the TIA's output load, and the TIA at reset with 60 nA

.include $ROOT/spice/tia.spice
.include $ROOT/spice/vcmf.spice
.include $ROOT/spice/dac.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
* The DAC is not in this testbench, so the bias cell's gate-line loop is open and its driver
* rests at a rail. IOTA does not depend on it.
xbias iota nbias ncas refd ref vdd vss bias

* INPUTS
* INN closes on OUT through a large inductor, so DC is a follower and AC is open loop.
* vshift moves OUT while both inputs stay at VCM.
vcm vcm_src 0 0.35 ac 1
rcm vcm_src inp 1k
lfb out fb 1g
vshift fb inn 0
cfb inn 0 1

* LOAD
* Rf and Cf to a summing node held by the pore's 10 pF and the input's 1.5 pF, the comparator
* in its reset phase with its VCMF reference, and 1 pF outside
xrf out sum vss tia_rf
xcf sum out cap_cmim w=14.1e-6 l=14.1e-6 m=1
csum sum 0 11.5p
vref ref_src 0 0.35
rref ref_src ref 100
xvcmf ref vcmf vss vcmf
xcmp out vcmf vss cmp vdd vss comparator
cext out 0 1p

* The OTA has a supply of its own, so its current is read apart from the loads.
vdd_ota vdd vdd_ota 0
xota inp inn out iota vdd_ota vss ota

* TIA AT RESET, 60 NA
* Code 64 with the half unit, as the channel holds it before the search starts.
vel_r el_r ref_src 0.1
rs_r el_r pore_r 5k
rpore_r pore_r iin_r 1.6667meg
cpore_r pore_r iin_r 10p
rcode_hi vdd code_hi 100
rcode_lo code_lo vss 100
xbias_r iota_r nbias_r ncas_r refd_r ref vdd vss bias
xdac_r iin_r ref nbias_r ncas_r refd_r code_lo code_lo code_lo code_lo code_lo code_lo code_hi code_lo vdd vss dac
xtia_r iin_r vout_r ref iota_r vdd vss tia
xvcmf_r ref vcmf_r vss vcmf
xcmp_r vout_r vcmf_r vss cmp_r vdd vss comparator
cext_r vout_r 0 1p

* KLU serves the operating points and AC; it breaks .noise, which this testbench does not run.
.option method=gear reltol=1e-4 klu
.control
set num_threads=1
save v(inp) v(inn) v(out) v(vdd) i(vdd_ota) v(vout_r)

* OPERATING POINT
op
let vout_op = v(out)
if abs(vout_op - 0.35) > 0.05
  echo "error: follower did not settle, out = $&vout_op"
  quit 1
end
let ota_offset_mv = 1000 * (v(inn) - v(inp))
let vout_reset_60 = v(vout_r)
set vout_reset_text = "$&vout_reset_60"
let ota_idd_ua = 1e6 * i(vdd_ota)
let supply = v(vdd)
set supply_text = "$&supply"
echo "ota_offset_mv = $&ota_offset_mv"
echo "ota_idd_ua = $&ota_idd_ua"

* GAIN AND GBW
ac dec 20 1 1g
let gain = v(out) / v(inp)
let gain_db = db(gain)
let ota_gain_db = gain_db[0]
let ota_gbw_mhz = -1
meas ac f_unity when gain_db=0 fall=1
if f_unity > 0
  let ota_gbw_mhz = f_unity / 1e6
end
if ota_gbw_mhz <= 0
  echo "error: no unity-gain crossing"
  quit 1
end
echo "ota_gain_db = $&ota_gain_db"
echo "ota_gbw_mhz = $&ota_gbw_mhz"

* OUTPUT FLOOR
* Mid-range gain is taken with OUT at vdd/2, then OUT is walked down from VCM in 10 mV steps. The
* floor printed is the last level that still held, so the reset margin is low by up to 10 mV.
let shift = $supply_text / 2 - 0.35
alter vshift dc = $&shift
ac lin 1 10 10
let mid_gain = db(v(out) / v(inp))
set mid_db = "$&mid_gain"
set floor = -1
let level = 0.35
while level > 0.049
  set level_text = "$&level"
  let shift = level - 0.35
  alter vshift dc = $&shift
  op
  if abs(v(out) - $level_text) > 0.005
    echo "error: output not at $level_text V"
    quit 1
  end
  ac lin 1 10 10
  let step_db = db(v(out) / v(inp))
  if step_db < $mid_db - 6
    break
  end
  set floor = "$level_text"
  let level = $level_text - 0.01
end
if $floor < 0
  echo "error: gain already 6 dB down at 0.35 V"
  quit 1
end
echo "mid_gain_db = $mid_db"
echo "ota_floor_v = $floor"
let reset_margin_v = $vout_reset_text - $floor
echo "vout_reset_60 = $vout_reset_text"
echo "reset_margin_v = $&reset_margin_v"
.endc
.end
