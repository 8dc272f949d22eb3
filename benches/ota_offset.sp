Segnull OTA offset in the TIA, one mismatch sample

.include $ROOT/spice/tia.spice
.include $ROOT/build/netlist/vcmf.spice

.param vcm=0.35 vcmstep=0

* SUPPLY, REFERENCE AND IDLE CLOCK
vdd vdd 0 {vdd}
vcm_src vcm_src 0 {vcm + vcmstep}
rcm vcm_src vcm 100
vclk clk_src 0 0
rclk clk_src clk 100

* BIAS AND TIA
* IIN carries Rf and Cf only, so no input current flows and the loop is a follower for the offset.
* The DAC is not in this testbench, so the bias cell's gate-line loop is open and its driver
* rests at a rail. IOTA does not depend on it.
xbias iota nbias ncas refd vcm vdd 0 bias
xtia iin vout vcm iota vdd 0 tia

* NEXT STAGE ON VOUT
* The comparator is held in its reset phase. Its inputs draw no DC current.
xvcmf vcm vcmf 0 vcmf
xcmp vout vcmf clk cmp vdd 0 comparator
xload load cmp vdd 0 sg13g2_buf_1
cext vout 0 1p

.include sg13g2_stdcell.spice
.option method=gear reltol=1e-4

.control
set num_threads=1

* OFFSET AT VCM
op
if abs(v(iin) - 0.35) gt 0.05
  echo "error: TIA did not settle, iin = $&v(iin)"
  quit 1
end
if v(xbias.ng) lt 0.1
  echo "error: bias did not start, ng = $&v(xbias.ng)"
  quit 1
end
let raw = v(vout) - v(vcm)
set raw_text = "$&raw"
set vcm_text = "$&v(vcm)"
set vout_text = "$&v(vout)"

* FOLLOWER GAIN
* VCM is stepped by 1 mV. VOUT follows by A/(1+A), and the offset at VOUT is scaled by the same factor.
alterparam vcmstep = 1m
reset
op
let gain = (v(vout) - $vout_text) / (v(vcm) - $vcm_text)
if gain lt 0.9 | gain gt 1.1
  echo "error: follower gain of $&gain"
  quit 1
end

* The figure is VOUT - VCM over the follower gain. It holds the random offset of the OTA, its
* systematic offset at the bias cell's own current, and any leakage into IIN times Rf.
let ota_vos_mv = 1000 * $raw_text / gain
let ota_follower_gain = gain
echo "ota_vos_mv = $&ota_vos_mv"
echo "ota_follower_gain = $&ota_follower_gain"
.endc
.end
