OTA open loop in the TIA's output load

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
ibias ibias vss 2u

* INPUTS
* INN closes on OUT through a large inductor, so DC is a follower and AC is open loop.
* vshift moves OUT while both inputs stay at VCM.
vcm vcm_src 0 0.35 ac 1
rcm vcm_src inp 1k
lfb out fb 1g
vshift fb inn 0
cfb inn 0 1

* LOAD
* 1 pF external, 20 fF comparator input, 0.3 pF for Cf in series with the input capacitance
cext out 0 1p
ccmp out 0 20f
cfeed out 0 0.3p

xota inp inn out ibias vdd vss ota

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(inp) v(inn) v(out) v(vdd) i(vdd)

* OPERATING POINT
op
let vout_op = v(out)
if abs(vout_op - 0.35) > 0.05
  echo "error: follower did not settle, out = $&vout_op"
  quit 1
end
let ota_offset_mv = 1000 * (v(inn) - v(inp))
let ota_idd_ua = -1e6 * i(vdd)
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
* Mid-range gain is taken with OUT at vdd/2, then OUT is walked down in 10 mV steps.
let shift = $supply_text / 2 - 0.35
alter vshift dc = $&shift
ac lin 1 10 10
let mid_gain = db(v(out) / v(inp))
set mid_db = "$&mid_gain"
set floor = -1
let level = 0.4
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
  echo "error: gain already 6 dB down at 0.4 V"
  quit 1
end
echo "mid_gain_db = $mid_db"
echo "ota_floor_v = $floor"
.endc
.end
