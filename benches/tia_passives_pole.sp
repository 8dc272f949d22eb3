TIA feedback network: Rf and the feedback pole, driven from FB by the OTA with IIN held at VCM

* BIAS AND OTA
* Neither is drawn yet, so their schematic netlists are included here. The OTA runs as a follower
* of VCM and drives FB, as it does in the TIA. The bias cell's gate-line loop is open without the
* DAC, and IOTA does not depend on it.
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/ota.spice
xbias iota nbias ncas refd vcm vdd 0 bias
xota drive fb fb iota vdd 0 ota

* NETWORK
* IIN is held at VCM through 100 ohm, where the OTA's virtual ground holds it in the TIA. The
* current through vhold is the current that leaves the network at IIN.
xdut iin fb 0 tia_passives
vhold hold iin 0

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcm vcm_src 0 0.35
rcm vcm_src vcm 100
rhold vcm_src hold 100
vdrive drive_src 0 0.35 ac 1
rdrive drive_src drive 100

* OPERATING-POINT GUESSES
* The bias cell's nodes with the loop open, as in the ota testbench.
.param cx={(vdd-1.2)/0.12}
.nodeset v(xbias.ng)={0.1701-0.0549*cx} v(xbias.pg)={0.3680+0.1697*cx} v(xbias.sx)={0.0016+0.0003*cx}
+ v(xbias.fg)={0.5258+0.2771*cx} v(xbias.fw)={0.7475+0.2543*cx} v(xbias.fy)={0.5057-0.0881*cx}
+ v(xbias.fx)={0.3066-0.0125*cx} v(xbias.u)={0.6691+0.1781*cx} v(xbias.v)={0.0002-0.0001*cx}
+ v(xbias.su)={0.2827-0.0027*cx} v(xbias.sp)={0.7063-0.0440*cx} v(xbias.pd)={0.8002+0.1689*cx} v(nbias)={vdd}
+ v(ncas)={0.3120-0.0406*cx} v(refd)={0.7277-0.0559*cx} v(fb)=0.35
.nodeset v(xota.tail)=0.74 v(xota.foldl)=0.12 v(xota.foldr)=0.12 v(xota.mira)={vdd-0.51}
+ v(xota.mirb)={vdd-0.65} v(xota.psl)={vdd-0.21} v(xota.psr)={vdd-0.21} v(iota)={vdd-0.49}

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(fb) v(iin) i(vhold)

op
let fb_op = v(fb)
if abs(fb_op - 0.35) > 0.02
  echo "error: follower did not settle, fb = $&fb_op"
  quit 1
end

* IMPEDANCE FROM FB TO IIN
ac dec 50 100 10meg
let impedance = mag((v(fb) - v(iin)) / i(vhold))
let rf = impedance[0]
let rf_mohm = rf / 1e6
let corner = rf / sqrt(2)
let pole_hz = -1
meas ac pole_hz when impedance=$&corner fall=1
if pole_hz <= 0
  echo "error: no -3 dB point"
  quit 1
end
let pole_khz = pole_hz / 1e3
let cf_ff = 1e15 / (2 * pi * rf * pole_hz)
echo "rf_mohm = $&rf_mohm"
echo "pole_khz = $&pole_khz"
echo "cf_ff = $&cf_ff"
.endc

.end
