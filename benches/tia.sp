TIA bandwidth and loop gain with the pore model

.include $ROOT/spice/tia.spice
.include $ROOT/spice/vcmf.spice
.include $ROOT/spice/dac.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
vcm_src vcm_src 0 0.35
rvcm vcm_src vcm 1k

* CODE 1, DONE HIGH
* the code that a 1 nA baseline calibrates to, as the bit buffers would hold it
rcode_hi vdd code_hi 100
rcode_lo code_lo vss 100

* CLOSED LOOP
* Pore at a 1 nA baseline
vel el vcm_src 0.1
rs el pore 5k
rpore pore iin 100meg
cpore pore iin 10p
itest iin 0 dc 0 ac 1
xbias iota nbias ncas vdd vss bias
xdac iin vcm nbias ncas code_hi code_lo code_lo code_lo code_lo code_lo code_lo code_hi vdd vss dac
xtia iin vout vcm iota vdd vss tia
* 1 pF external load and the comparator, held in its reset phase
cext vout 0 1p
xvcmf vcm vcmf vss vcmf
xcmp vout vcmf vss cmp vdd vss comparator

* LOOP GAIN
* Same circuit with a Tian probe between the OTA output (x) and the feedback network (fb).
rvcm_l vcm_src vcm_l 1k
rs_l el pore_l 5k
rpore_l pore_l iin_l 100meg
cpore_l pore_l iin_l 10p
xbias_l iota_l nbias_l ncas_l vdd vss bias
xdac_l iin_l vcm_l nbias_l ncas_l code_hi code_lo code_lo code_lo code_lo code_lo code_lo code_hi vdd vss dac
xloop iin_l x fb vcm_l iota_l vdd vss tia_open
vprobe x fb dc 0 ac 0
iprobe 0 x dc 0 ac 0
cext_l x 0 1p
xvcmf_l vcm_l vcmf_l vss vcmf
xcmp_l x vcmf_l vss cmp_l vdd vss comparator

* Start the solver at the balanced point, OTA nodes included, so that a loop with the wrong sign
* is caught by its loop gain instead of latching to a rail in the operating point.
.nodeset v(vout)=0.345 v(iin)=0.35 v(x)=0.345 v(fb)=0.345 v(iin_l)=0.35
.nodeset v(xtia.xcore.xota.tail)=0.74 v(xtia.xcore.xota.foldl)=0.12 v(xtia.xcore.xota.foldr)=0.12 v(xtia.xcore.xota.mira)={vdd-0.51} v(xtia.xcore.xota.mirb)={vdd-0.65} v(xtia.xcore.xota.psl)={vdd-0.21} v(xtia.xcore.xota.psr)={vdd-0.21}
.nodeset v(xloop.xota.tail)=0.74 v(xloop.xota.foldl)=0.12 v(xloop.xota.foldr)=0.12 v(xloop.xota.mira)={vdd-0.51} v(xloop.xota.mirb)={vdd-0.65} v(xloop.xota.psl)={vdd-0.21} v(xloop.xota.psr)={vdd-0.21}

* The bias lines and the DAC's cascode drains are set too, because without them the solver falls
* back to gmin stepping and lands a loop with the wrong sign on a rail.
.nodeset v(iota)={vdd-0.49} v(nbias)=0.145 v(iota_l)={vdd-0.49} v(nbias_l)=0.145
.nodeset v(xdac.y0)=0.35 v(xdac.y1)=0.35 v(xdac.y2)=0.35 v(xdac.y3)=0.35 v(xdac.y4)=0.35 v(xdac.y5)=0.35 v(xdac.y6)=0.35 v(xdac.yh)=0.35
.nodeset v(xdac_l.y0)=0.35 v(xdac_l.y1)=0.35 v(xdac_l.y2)=0.35 v(xdac_l.y3)=0.35 v(xdac_l.y4)=0.35 v(xdac_l.y5)=0.35 v(xdac_l.y6)=0.35 v(xdac_l.yh)=0.35

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vout) v(iin) v(x) v(fb) v(iin_l) i(vprobe)

* OPERATING POINT
op
let vout_dc = v(vout)
let iin_dc = v(iin)
echo "vout_dc = $&vout_dc"
if abs(v(vout) - 0.345) > 0.05 | abs(v(iin) - 0.35) > 0.01
  echo "error: TIA operating point is off"
  quit 1
end

* BANDWIDTH
ac dec 50 100 100meg
let zt = mag(v(vout))
let zt_db = db(zt)
let ref_db = zt_db[0]
let corner_db = ref_db - 3
let f3db = -1
meas ac f3db when zt_db=$&corner_db fall=1
if f3db <= 0
  echo "error: no -3 dB point"
  quit 1
end
let bw_khz = f3db / 1e3
let rf_mohm = zt[0] / 1e6
echo "rf_mohm = $&rf_mohm"
echo "bw_khz = $&bw_khz"

* TRANSIMPEDANCE CURVE
set wr_singlescale
set wr_vecnames
wrdata tia_transimpedance.dat zt

* PHASE MARGIN, 1 PF AND NO EXTERNAL LOAD
set worst = 1000
alter itest ac = 0
foreach load 1 0
  let cload = $load * 1e-12 + 1e-18
  alter cext_l c = $&cload
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 50 100 1g
  let vx1 = v(x)
  let ix1 = i(vprobe)
  set voltage_plot = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 50 100 1g
  let vx2 = v(x)
  let ix2 = i(vprobe)
  let t = -1 / (1 - 1 / (2 * ({$voltage_plot}.ix1 * vx2 - {$voltage_plot}.vx1 * ix2) + {$voltage_plot}.vx1 + ix2))
  let t_db = db(t)
  let t_phase = 180 / pi * cph(t)
  * A loop with positive feedback starts near 180 degrees; it is referred to -180 so that it fails.
  if t_phase[0] > 90
    let t_phase = t_phase - 360
  end
  if t_db[0] < 0
    echo "error: loop gain below 1 at 100 Hz with $load pF"
    quit 1
  end
  let phase_cross = 1000
  meas ac phase_cross find t_phase when t_db=0 fall=1
  if phase_cross > 999
    echo "error: no loop-gain crossover with $load pF"
    quit 1
  end
  let margin = 180 + phase_cross
  echo "pm_deg_load$load = $&margin"
  if $&margin < $worst
    set worst = "$&margin"
  end
end
echo "pm_deg = $worst"
.endc
.end
