Segnull comparator threshold in place, one mismatch sample

.include $ROOT/spice/tia.spice
.include $ROOT/build/netlist/vcmf.spice
.include sg13g2_stdcell.spice

.param vcm=0.35 shift=0

* SUPPLY, REFERENCE AND CLOCK
vdd vdd 0 {vdd}
vcm_src vcm_src 0 {vcm}
rcm vcm_src vcm 100
vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 4.995u 10u)
rclk clk_src clk 100

* PORE
* The electrode sits at VCM + shift, so the 100 Mohm pore carries a few nA either way and VOUT
* passes through the threshold.
vel el 0 {vcm + shift}
rs el pore 5k
rpore pore iin 100meg
cpore pore iin 10p

* BIAS, TIA AND COMPARATOR
* The DAC is left out. It touches only IIN, where it adds 0.08 pF at code 40 and 0.13 pF at code 127
* to the pore's 10 pF, and VCM, which its dumped current moves by microvolts. Neither is measured here.
* The DAC is not in this testbench, so the bias cell's gate-line loop is open and its driver
* rests at a rail. IOTA does not depend on it.
xbias iota nbias ncas refd vcm vdd 0 bias
xtia iin vout vcm iota vdd 0 tia
xvcmf vcm vcmf 0 vcmf
xcmp vout vcmf clk cmp vdd 0 comparator
xload load cmp vdd 0 sg13g2_buf_1
cext vout 0 1p

* abstol at 0.5 pA in place of 1 pA: with 1 pA one trial of sample 35 with a minimum-size OTA
* input pair stopped on 'timestep too small' 14 ns after a clock edge, with the trouble at VOUT.
.option method=gear reltol=1e-4 abstol=5e-13

* The operating point left the SR latch balanced, and at two samples its resolution at the first
* clock edge stopped the transient on 'timestep too small'. The latch now starts in one state.
.nodeset v(xcmp.q)=0 v(xcmp.qb)={vdd}

.control
set num_threads=1

* OPERATING POINT
op
if abs(v(iin) - 0.35) gt 0.15
  echo "error: TIA did not settle, iin = $&v(iin)"
  quit 1
end
if v(xbias.ng) lt 0.1
  echo "error: bias did not start, ng = $&v(xbias.ng)"
  quit 1
end

* TRANSIMPEDANCE
* Rf is taken from two operating points 2 nA apart, as the slope of VOUT - VCMF over the pore current.
alterparam shift = -0.1
reset
op
let low_dif = v(vout) - v(vcmf)
let low_cur = -i(vel)
set low_dif = "$&low_dif"
set low_cur = "$&low_cur"
alterparam shift = 0.1
reset
op
let rf = -(v(vout) - v(vcmf) - $low_dif) / (-i(vel) - $low_cur)
if rf lt 1e6
  echo "error: transimpedance of $&rf ohm"
  quit 1
end
set rf = "$&rf"

* SEARCH RANGE
* The range is centred where the two operating points put VOUT on VCMF, so an OTA offset of tens
* of millivolts still leaves the threshold inside it.
let centre = -0.1 - $low_dif * 0.2 / (v(vout) - v(vcmf) - $low_dif)
let high_end = centre - 0.2
let low_end = centre + 0.2
set shift_high = "$&high_end"
set shift_low = "$&low_end"
set centre = "$&centre"

* THRESHOLD SEARCH
* Each trial starts from the settled operating point at one pore current and takes two rising clock
* edges, so that the decision read carries the kickback of the one before it, as in the search.
* The second is read 1 us after its edge, and VOUT - VCMF is taken 50 ns ahead of that edge. Each
* trial stops just after that read.
set vddvalue = "$&v(vdd)"
save v(cmp) v(vout) v(vcmf)
foreach end_shift $shift_high $shift_low
  alterparam shift = $end_shift
  reset
  tran 10n 11.55u 0 200n
  let decision = v(cmp)
  let dif = v(vout) - v(vcmf)
  linearize decision dif
  let dt = time[1] - time[0]
  let hit = decision[floor(11.5u / dt + 0.5)] gt 0.5 * $vddvalue
  let level = dif[floor(10.45u / dt + 0.5)]
  let expect = $end_shift lt $centre
  if hit ne expect
    echo "error: the end of the search range at shift $end_shift decided the other way"
    quit 1
  end
  if expect
    set dif_high = "$&level"
  else
    set dif_low = "$&level"
  end
end

* Seven halvings leave a bracket of 3 mV of shift, about 0.15 mV at VOUT, and the threshold is
* the mean of its two ends.
repeat 7
  let middle = ($shift_high + $shift_low) / 2
  set middle = "$&middle"
  alterparam shift = $middle
  reset
  tran 10n 11.55u 0 200n
  let decision = v(cmp)
  let dif = v(vout) - v(vcmf)
  linearize decision dif
  let dt = time[1] - time[0]
  let hit = decision[floor(11.5u / dt + 0.5)] gt 0.5 * $vddvalue
  let level = dif[floor(10.45u / dt + 0.5)]
  if hit
    set shift_high = "$middle"
    set dif_high = "$&level"
  else
    set shift_low = "$middle"
    set dif_low = "$&level"
  end
end

* FIGURES
* A positive threshold leaves the residual lower by cmp_thr_na after the search.
let cmp_thr_mv = 1000 * ($dif_high + $dif_low) / 2
let cmp_thr_na = 1e9 * ($dif_high + $dif_low) / 2 / $rf
let cmp_step_mv = 1000 * ($dif_high - $dif_low)
let cmp_rf_mohm = $rf / 1e6
echo "cmp_thr_mv = $&cmp_thr_mv"
echo "cmp_thr_na = $&cmp_thr_na"
echo "cmp_rf_mohm = $&cmp_rf_mohm"
echo "cmp_step_mv = $&cmp_step_mv"
.endc
.end
