Segnull DAC reference loop: loop gain of the gate-line driver, REFD and the reference rows

.include $ROOT/spice/dac.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vcm_src vcm_src 0 0.35
rcm vcm_src vcm 100

* BIAS, ARRAY AND LOADS
* The loop is broken at REFD, between the reference rows' drains (refd_rows) and the bias cell's
* feed, return resistor and driver inputs (refd). The units' drains sit at VCM, where the
* steering pairs hold them, at full scale with DONE high. The OTA loads IOTA. Copy b is the
* same loop with 26 cmim squares of 30 um, 35.1 pF, more on the gate line. The copies share
* only ideal sources, so both probes are driven in the same analysis. Under mismatch the copies
* are two dies and the line's capacitance taken from them means nothing, so the row is judged
* without samples.
xbias iota nbias ncas refd vcm vdd 0 bias
xdac iin dump nbias ncas refd_rows bits bits bits bits bits bits bits bits vdd 0 dac
viota ibias iota 0
xota vcm vcm oout ibias vdd 0 ota
cout oout 0 1p
vprobe refd_rows refd dc 0 ac 0
iprobe 0 refd_rows dc 0 ac 0

xbias_b iota_b nbias_b ncas_b refd_b vcm vdd 0 bias
xdac_b iin dump nbias_b ncas_b refd_rows_b bits bits bits bits bits bits bits bits vdd 0 dac
viota_b ibias_b iota_b 0
xota_b vcm vcm oout_b ibias_b vdd 0 ota
cout_b oout_b 0 1p
vprobe_b refd_rows_b refd_b dc 0 ac 0
iprobe_b 0 refd_rows_b dc 0 ac 0
xcline nbias_b 0 cap_cmim w=30e-6 l=30e-6 m=26

rbits vdd bits 100
viin iin 0 0.35
vdump dump 0 0.35

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set worst = 1000

* OPERATING POINT
op
let fs_na = -i(viin) * 0.5e9
let refd_mv = (v(refd) - v(vcm)) * 1000
echo "op: nbias $&v(nbias) V, full scale $&fs_na nA, REFD - VCM $&refd_mv mV"
if fs_na < 60 | abs(v(nbias) - v(nbias_b)) > 1e-3
  echo "ERROR: the reference loops did not settle in the operating point"
  quit 1
end

* LOOP GAINS
alter vprobe ac = 1
alter vprobe_b ac = 1
ac dec 40 100 10meg
set voltage_plot = $curplot
let vx1 = v(refd_rows)
let ix1 = i(vprobe)
let vx1_b = v(refd_rows_b)
let ix1_b = i(vprobe_b)
alter vprobe ac = 0
alter vprobe_b ac = 0
alter iprobe ac = 1
alter iprobe_b ac = 1
ac dec 40 100 10meg
let vx2 = v(refd_rows)
let ix2 = i(vprobe)
let vx2_b = v(refd_rows_b)
let ix2_b = i(vprobe_b)
let t = -1 / (1 - 1 / (2 * ({$voltage_plot}.ix1 * vx2 - {$voltage_plot}.vx1 * ix2) + {$voltage_plot}.vx1 + ix2))
let t_b = -1 / (1 - 1 / (2 * ({$voltage_plot}.ix1_b * vx2_b - {$voltage_plot}.vx1_b * ix2_b) + {$voltage_plot}.vx1_b + ix2_b))
let t_db = db(t)
let t_phase = 180 / pi * cph(t)
let tb_db = db(t_b)
let tb_phase = 180 / pi * cph(t_b)
if t_phase[0] > 90
  let t_phase = t_phase - 360
end
if tb_phase[0] > 90
  let tb_phase = tb_phase - 360
end
if t_db[0] < 0 | tb_db[0] < 0
  echo "ERROR: loop gain below 1 at 100 Hz"
  quit 1
end

* LINE CAPACITANCE
* Near and above the crossing the line is a capacitor, so the ratio of the two loop gains at the
* drawn line's crossing gives its capacitance.
let points = length(t_db)
let crossing = (t_db[0,points-2] * t_db[1,points-1]) le 0
let share = t_db[0,points-2] / (t_db[0,points-2] - t_db[1,points-1] + 1e-30)
let ratio_db = t_db - tb_db
let ratio_at = vecmax(crossing * (ratio_db[0,points-2] + share * (ratio_db[1,points-1] - ratio_db[0,points-2])))
if ratio_at lt 0.1
  echo "ERROR: the added capacitance does not lower the loop gain"
  quit 1
end
let line_pf = 35.1 / (10^(ratio_at / 20) - 1)
echo "ref_line_pf = $&line_pf"

* MARGINS
* The drawn line, 35.1 pF more, and the drawn loop gain scaled by the line's capacitance over
* 60 pF, which stands for a line of 60 pF. Every crossing counts, its phase interpolated.
let gain_drawn = t_db
let gain_larger = tb_db
let gain_scaled = t_db + db(line_pf / 60)
let phase_drawn = t_phase
let phase_larger = tb_phase
let phase_scaled = t_phase
foreach case drawn larger scaled
  let below = gain_{$case}[0,points-2]
  let above = gain_{$case}[1,points-1]
  let crossing = (below * above) le 0
  let share = below / (below - above + 1e-30)
  let phase_below = phase_{$case}[0,points-2]
  let margins = 180 + phase_below + share * (phase_{$case}[1,points-1] - phase_below)
  let margin = vecmin(crossing * margins + (1 - crossing) * 1000)
  let f_c = vecmax(crossing * (frequency[0,points-2] + share * (frequency[1,points-1] - frequency[0,points-2]))) / 1e3
  if margin gt 999
    echo "ERROR: no loop-gain crossing, $case line"
    quit 1
  end
  echo "$case line: crossing $&f_c kHz, margin $&margin deg"
  echo "ref_fc_{$case}_khz = $&f_c"
  if margin lt $worst
    set worst = "$&margin"
  end
end
wrdata dac_ref_loop.dat t_db t_phase
echo "ref_pm_deg = $worst"
.endc

.end
