OTA gain-bandwidth product open loop in the channel's load on OUT

.include $ROOT/spice/tia.spice
.include $ROOT/build/netlist/vcmf.spice
.include $ROOT/build/netlist/tia_passives.spice
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/comparator.spice

* SUPPLY AND BIAS
* The DAC is not in this testbench, so the bias cell's gate-line loop is open and its driver
* rests at a rail. IOTA does not depend on it.
vdd vdd 0 {vdd}
vss vss 0 0
vref ref_src 0 0.35
rref ref_src ref 100
xbias iota nbias ncas refd ref vdd vss bias

* INPUTS
* INN follows OUT through a large inductor, so DC is a follower and AC is open loop.
vin vin_src 0 0.35 ac 1
rin vin_src inp 1k
lfb out inn 1g
cfb inn 0 1

* LOAD
* OUT as the channel loads it: Rf and Cf into the summing node (Cin, and the pore's 10 pF behind
* its 5 kohm), the TIA's wire load, the comparator in reset with VCMF, and 1 pF outside.
xpassives sum out vss tia_passives
rs sum pore 5k
cpore pore 0 10p
xwire out vss cparasitic C=10f
xvcmf ref vcmf vss vcmf
xcmp out vcmf vss cmp vdd vss comparator
cext out 0 1p

xota inp inn out iota vdd vss ota

* OPERATING-POINT GUESSES
* The bias cell's nodes as the ota testbench places them, linear in cx: -1 at slow_cold, 0 at tt,
* +1 at fast_hot.
.param cx={(vdd-1.2)/0.12}
.nodeset v(xbias.ng)={0.1701-0.0549*cx} v(xbias.pg)={0.3680+0.1697*cx} v(xbias.sx)={0.0016+0.0003*cx}
+ v(xbias.fg)={0.5258+0.2771*cx} v(xbias.fw)={0.7475+0.2543*cx} v(xbias.fy)={0.5057-0.0881*cx}
+ v(xbias.fx)={0.3066-0.0125*cx} v(xbias.u)={0.6691+0.1781*cx} v(xbias.v)={0.0002-0.0001*cx}
+ v(xbias.su)={0.2827-0.0027*cx} v(xbias.sp)={0.7063-0.0440*cx} v(xbias.pd)={0.8002+0.1689*cx} v(nbias)={vdd}
+ v(ncas)={0.3120-0.0406*cx} v(refd)={0.7277-0.0559*cx}
.nodeset v(out)=0.35 v(inn)=0.35 v(sum)=0.35 v(xota.tail)=0.74 v(xota.foldl)=0.12 v(xota.foldr)=0.12
+ v(xota.mira)={vdd-0.51} v(xota.mirb)={vdd-0.65} v(xota.psl)={vdd-0.21} v(xota.psr)={vdd-0.21} v(iota)={vdd-0.49}

.option method=gear
.control
set num_threads=1
save v(inp) v(out)

* OPERATING POINT
op
let out_op = v(out)
if abs(out_op - 0.35) > 0.05
  echo "error: follower did not settle, out = $&out_op"
  quit 1
end

* GAIN AND UNITY-GAIN FREQUENCY
ac dec 40 1 1g
let gain_db = db(v(out) / v(inp))
let ota_gain_db = gain_db[0]
meas ac f_unity when gain_db=0 fall=1
let ota_gbw_mhz = f_unity / 1e6
echo "ota_gain_db = $&ota_gain_db"
echo "ota_gbw_mhz = $&ota_gbw_mhz"
.endc
.end
