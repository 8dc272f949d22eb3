OTA open loop in the TIA's output load, and the TIA at reset with 60 nA

.include $ROOT/spice/tia.spice
.include $ROOT/build/netlist/vcmf.spice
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
* Rf, Cf and Cin to a summing node held by the pore's 10 pF and the input's 1.5 pF, the
* comparator in its reset phase with its VCMF reference, and 1 pF outside
xpassives sum out vss tia_passives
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

* OPERATING-POINT GUESSES
* The bias cell's nodes as the tt, slow_cold and fast_hot operating points put them, linear in
* cx, which places the corner by its supply: -1 at slow_cold, 0 at tt, +1 at fast_hot. The first
* copy's gate-line loop is open, so its driver's guesses are those of its rest at VDD with REFD
* on the clamp. With the guesses for the DAC's steered drains, the outputs and the OTA's inner
* nodes (as in the tia testbench), every operating point at fast_hot starts without gmin stepping;
* at tt and slow_cold most still step.
.param cx={(vdd-1.2)/0.12}
.nodeset v(xbias.ng)={0.1701-0.0549*cx} v(xbias.pg)={0.3680+0.1697*cx} v(xbias.sx)={0.0016+0.0003*cx}
+ v(xbias.fg)={0.5258+0.2771*cx} v(xbias.fw)={0.7475+0.2543*cx} v(xbias.fy)={0.5057-0.0881*cx}
+ v(xbias.fx)={0.3066-0.0125*cx} v(xbias.u)={0.6691+0.1781*cx} v(xbias.v)={0.0002-0.0001*cx}
+ v(xbias.su)={0.2827-0.0027*cx} v(xbias.sp)={0.7063-0.0440*cx} v(xbias.pd)={0.8002+0.1689*cx} v(nbias)={vdd}
+ v(ncas)={0.3120-0.0406*cx} v(refd)={0.7277-0.0559*cx}
.nodeset v(xbias_r.ng)={0.1701-0.0549*cx} v(xbias_r.pg)={0.3680+0.1697*cx} v(xbias_r.sx)={0.0016+0.0003*cx}
+ v(xbias_r.fg)={0.5258+0.2771*cx} v(xbias_r.fw)={0.7475+0.2543*cx} v(xbias_r.fy)={0.5057-0.0881*cx}
+ v(xbias_r.fx)={0.3066-0.0125*cx} v(xbias_r.u)={0.9338+0.1858*cx} v(xbias_r.v)={0.0857-0.0609*cx}
+ v(xbias_r.su)={0.1875+0.0683*cx} v(xbias_r.sp)={0.7063-0.0440*cx} v(xbias_r.pd)={0.8002+0.1689*cx}
+ v(nbias_r)={0.1467-0.0564*cx} v(ncas_r)={0.3120-0.0406*cx} v(refd_r)={0.3476+0.0141*cx}
.nodeset v(xdac_r.y0)=0.35 v(xdac_r.y1)=0.35 v(xdac_r.y2)=0.35 v(xdac_r.y3)=0.35 v(xdac_r.y4)=0.35
+ v(xdac_r.y5)=0.35 v(xdac_r.y6)=0.35 v(xdac_r.yh)=0.35 v(vout_r)=0.3 v(iin_r)=0.35 v(out)=0.3 v(inn)=0.3
+ v(fb)=0.3
.nodeset v(xota.tail)=0.74 v(xota.foldl)=0.12 v(xota.foldr)=0.12 v(xota.mira)={vdd-0.51}
+ v(xota.mirb)={vdd-0.65} v(xota.psl)={vdd-0.21} v(xota.psr)={vdd-0.21} v(iota)={vdd-0.49}

* The default sparse solver serves this testbench. Under KLU, operating points of the output walk
* fell to a rail at slow_cold and at fast_hot, and the first operating point at tt with res and
* cap at wcs, though each has one solution; with 1 Tohm of rshunt on every node KLU still fell
* there.
.option method=gear reltol=1e-4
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
