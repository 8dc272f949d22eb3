TIA bandwidth, loop gain and step response over the pore range

.include $ROOT/spice/tia.spice
.include $ROOT/build/netlist/vcmf.spice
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
* Pore at a 1 nA baseline. The sweep below alters Rs, the pore's capacitance and the load.
vel el vcm_src 0.1
rs el pore 5k
rpore pore iin 100meg
cpore pore iin 10p
itest iin 0 dc 0 ac 1 pulse(0 1n 2u 10n 10n 1 2) $ 1 nA step for the overshoot
xbias iota nbias ncas refd vcm vdd vss bias
xdac iin vcm nbias ncas refd code_hi code_lo code_lo code_lo code_lo code_lo code_lo code_hi vdd vss dac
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
xbias_l iota_l nbias_l ncas_l refd_l vcm_l vdd vss bias
rcode_hi_l vdd code_hi_l 100
rcode_lo_l code_lo_l vss 100
xdac_l iin_l vcm_l nbias_l ncas_l refd_l code_hi_l code_lo_l code_lo_l code_lo_l code_lo_l code_lo_l code_lo_l code_hi_l vdd vss dac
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
.nodeset v(iota)={vdd-0.49} v(iota_l)={vdd-0.49}
.nodeset v(xdac.y0)=0.35 v(xdac.y1)=0.35 v(xdac.y2)=0.35 v(xdac.y3)=0.35 v(xdac.y4)=0.35 v(xdac.y5)=0.35 v(xdac.y6)=0.35 v(xdac.yh)=0.35
.nodeset v(xdac_l.y0)=0.35 v(xdac_l.y1)=0.35 v(xdac_l.y2)=0.35 v(xdac_l.y3)=0.35 v(xdac_l.y4)=0.35 v(xdac_l.y5)=0.35 v(xdac_l.y6)=0.35 v(xdac_l.yh)=0.35

* Each comparator's SR latch starts in one state. Left balanced, it makes the matrix singular at
* slow_cold, and every AC analysis's operating point then falls back to gmin stepping.
.nodeset v(xcmp.q)=0 v(xcmp.qb)={vdd} v(xcmp_l.q)=0 v(xcmp_l.qb)={vdd}

* OPERATING-POINT GUESSES
* The bias cell's nodes as the tt, slow_cold and fast_hot operating points put them, linear in
* cx, which places the corner by its supply: -1 at slow_cold, 0 at tt, +1 at fast_hot. They spare
* each operating point a gmin stepping over the whole netlist.
.param cx={(vdd-1.2)/0.12}
.nodeset v(xbias.ng)={0.1701-0.0549*cx} v(xbias.pg)={0.3680+0.1697*cx} v(xbias.sx)={0.0016+0.0003*cx}
+ v(xbias.fg)={0.5258+0.2771*cx} v(xbias.fw)={0.7475+0.2543*cx} v(xbias.fy)={0.5057-0.0881*cx}
+ v(xbias.fx)={0.3066-0.0125*cx} v(xbias.u)={0.9338+0.1858*cx} v(xbias.v)={0.0857-0.0609*cx}
+ v(xbias.su)={0.1875+0.0683*cx} v(xbias.sp)={0.7063-0.0440*cx} v(xbias.pd)={0.8002+0.1689*cx}
+ v(nbias)={0.1467-0.0564*cx} v(ncas)={0.3120-0.0406*cx} v(refd)={0.3476+0.0141*cx}
.nodeset v(xbias_l.ng)={0.1701-0.0549*cx} v(xbias_l.pg)={0.3680+0.1697*cx} v(xbias_l.sx)={0.0016+0.0003*cx}
+ v(xbias_l.fg)={0.5258+0.2771*cx} v(xbias_l.fw)={0.7475+0.2543*cx} v(xbias_l.fy)={0.5057-0.0881*cx}
+ v(xbias_l.fx)={0.3066-0.0125*cx} v(xbias_l.u)={0.9338+0.1858*cx} v(xbias_l.v)={0.0857-0.0609*cx}
+ v(xbias_l.su)={0.1875+0.0683*cx} v(xbias_l.sp)={0.7063-0.0440*cx} v(xbias_l.pd)={0.8002+0.1689*cx}
+ v(nbias_l)={0.1467-0.0564*cx} v(ncas_l)={0.3120-0.0406*cx} v(refd_l)={0.3476+0.0141*cx}

* KLU serves the operating point, AC and the step; it breaks .noise, which this testbench does not run.
.option method=gear reltol=1e-4 klu
.control
set num_threads=1
save v(vout) v(iin) v(x) v(iin_l) i(vprobe)

* OPERATING POINT
op
let vout_dc = v(vout)
echo "vout_dc = $&vout_dc"
* A loop with the wrong sign can latch to a rail in the operating point. It has no margin to
* measure, so its margins are printed as -180 degrees and the sweep is left out.
if abs(v(vout) - 0.345) > 0.05 | abs(v(iin) - 0.35) > 0.01
  echo "TIA operating point is off: VOUT $&v(vout) V, IIN $&v(iin) V"
  echo "pm_deg = -180"
  echo "pm_pore_deg = -180"
  quit 0
end

* PORE SWEEP
* Each case runs two AC analyses. The first drives the closed-loop copy and the probe's voltage
* source together, which is safe because the copies share only ideal sources, and the second
* drives the probe's current source.
set wr_singlescale
set wr_vecnames
set pm_deg = 1000
set pm_pore_deg = 1000
set bw_pore_khz = 1e9
* The specification's own case, 5 kohm and 10 pF, runs first. A loop with no margin fails its rows
* whatever follows, so the sweep stops at the first negative margin.
set unstable = 0
foreach rs_value 5k 1m 20k 50k 100k
  foreach cpore_value 10 5 15
    foreach load 0 1
     if $unstable eq 0
      alter rs r = $rs_value
      alter rs_l r = $rs_value
      let cap = $cpore_value * 1e-12
      alter cpore c = $&cap
      alter cpore_l c = $&cap
      let cap = $load * 1e-12 + 1e-18
      alter cext c = $&cap
      alter cext_l c = $&cap

      alter itest ac = 1
      alter vprobe ac = 1
      alter iprobe ac = 0
      ac dec 20 1k 1g
      set voltage_plot = $curplot
      let vx1 = v(x)
      let ix1 = i(vprobe)

      * closed-loop bandwidth
      let zt = mag(v(vout))
      let zt_db = db(zt)
      let corner_db = zt_db[0] - 3
      let f3db = -1
      meas ac f3db when zt_db=corner_db fall=1
      if f3db le 0
        echo "error: no -3 dB point"
        quit 1
      end
      let bw = f3db / 1e3
      set bw = "$&bw"
      if $rs_value eq 5k & $cpore_value eq 10 & $load eq 1
        let rf_mohm = zt[0] / 1e6
        echo "rf_mohm = $&rf_mohm"
        echo "bw_khz = $bw"
        wrdata tia_transimpedance.dat zt
      end

      * loop gain
      alter itest ac = 0
      alter vprobe ac = 0
      alter iprobe ac = 1
      ac dec 20 1k 1g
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
        echo "error: loop gain below 1 at 1 kHz"
        quit 1
      end

      * A high Rs leaves the loop gain on a shelf near 0 dB, where it can cross more than once, so
      * every crossing counts, rising or falling, with its phase interpolated to the crossing.
      let points = length(t_db)
      let below = t_db[0,points-2]
      let above = t_db[1,points-1]
      let crossing = (below * above) le 0
      let share = below / (below - above + 1e-30)
      let phase_below = t_phase[0,points-2]
      let phase_above = t_phase[1,points-1]
      let margins = 180 + phase_below + share * (phase_above - phase_below)
      let margin = vecmin(crossing * margins + (1 - crossing) * 1000)
      let crossings = mean(crossing) * length(crossing)
      if margin gt 999
        echo "error: no loop-gain crossover"
        quit 1
      end
      echo "rs $rs_value, cpore $cpore_value pF, load $load pF: margin $&margin deg at $&crossings crossings, bandwidth $bw kHz"

      * worst cases
      if $rs_value eq 5k & $cpore_value eq 10
        echo "pm_deg_load$load = $&margin"
        if $&margin lt $pm_deg
          set pm_deg = "$&margin"
        end
      end
      if $&margin lt $pm_pore_deg
        set pm_pore_deg = "$&margin"
        set worst_rs = $rs_value
        set worst_cpore = $cpore_value
        set worst_load = $load
      end
      if $bw lt $bw_pore_khz
        set bw_pore_khz = $bw
      end
      if $&margin lt 0
        set unstable = 1
      end
      destroy $voltage_plot
      destroy $curplot
     end
    end
  end
end
echo "pm_deg = $pm_deg"
echo "pm_pore_deg = $pm_pore_deg"
echo "bw_pore_khz = $bw_pore_khz"

* STEP RESPONSE AT THE WORST MARGIN
* A loop with a negative margin has no step response to measure, and its rows already fail.
if $pm_pore_deg lt 0
  echo "no step response: negative phase margin"
else
  alter rs r = $worst_rs
  let cap = $worst_cpore * 1e-12
  alter cpore c = $&cap
  let cap = $worst_load * 1e-12 + 1e-18
  alter cext c = $&cap
  let worst_rs_kohm = $worst_rs / 1e3
  echo "step case: rs $&worst_rs_kohm kohm, cpore $worst_cpore pF, load $worst_load pF"
  tran 20n 22u
  meas tran vout_start find v(vout) at=1.9u
  meas tran vout_peak max v(vout) from=2u to=22u
  meas tran vout_final avg v(vout) from=21u to=22u
  let step_mv = (vout_final - vout_start) * 1e3
  echo "step_mv = $&step_mv"
  * Rf spans 3.4 to 6.6 Mohm over the corners, so a 1 nA step outside 2.5 to 8 mV is a broken run.
  if step_mv lt 2.5 | step_mv gt 8
    echo "error: VOUT step of $&step_mv mV for 1 nA"
    quit 1
  end
  let overshoot = 100 * (vout_peak - vout_final) / (vout_final - vout_start)
  echo "overshoot_pct = $&overshoot"
end
.endc
.end
