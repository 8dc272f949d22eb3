Segnull OTA linear output range in the TIA, one mismatch sample

.include $ROOT/spice/tia.spice
.include $ROOT/build/netlist/vcmf.spice

.param vcm=0.35

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vcm_src vcm_src 0 {vcm}
rcm vcm_src vcm 1k

* BIAS, OTA AND ITS LOADS
* Bias, TIA, VCMF and comparator stand in the channel's order, so this OTA is the channel's
* 30 nA die for the same seed. The TIA's loop is open: its inverting input follows OUT less
* vshift, and the far end of Rf sits on OUT, so Rf carries vshift/Rf around that loop and none
* of it from the OTA. The comparator's clock is held low, in its reset phase.
* The DAC is not in this testbench, so the bias cell's gate-line loop is open and its driver
* rests at a rail. IOTA does not depend on it.
xbias iota nbias ncas refd vcm vdd 0 bias
xtia inn out out vcm iota vdd 0 tia_open
xvcmf vcm vcmf 0 vcmf
xcmp out vcmf 0 cmp vdd 0 comparator
cext out 0 1p
vshift out inn 0

.option method=gear reltol=1e-4

.control
set num_threads=1

* OPERATING POINT AT VCM
op
if abs(v(out) - 0.35) gt 0.15
  echo "error: the follower did not settle, out = $&v(out)"
  quit 1
end
if v(xbias.ng) lt 0.1
  echo "error: the bias did not start, ng = $&v(xbias.ng)"
  quit 1
end

* OUTPUT SWEEP
* OUT walks from 0.05 V to 0.05 V below the supply in 5 mV steps. The open-loop gain at each
* step is the change of OUT over the change of the input difference, worked out by the
* testbench's script.
let supply = v(vdd)
let top = supply - 0.4
let points = floor((top + 0.3) / 0.005 + 0.5) + 1
set points = "$&points"
dc vshift -0.3 $&top 0.005
let swept = length(v(out))
if swept ne $points
  echo "error: the output sweep stopped after $&swept of $points points"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata swing.dat v(out) v(vcm) v(inn) v(vdd)
.endc
.end
