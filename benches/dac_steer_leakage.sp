Segnull DAC steering: leakage into IIN at code 0, array and TIA in place

.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/ota.spice
.include $ROOT/build/netlist/dac_array.spice
.include $ROOT/spice/tia.spice
.include $ROOT/build/netlist/tia_passives.spice

* SUPPLY AND VCM
VDD vdd 0 {vdd}
VCM vcms 0 0.35
RCM vcms vcm 100

* BIAS, ARRAY AND TIA
* The array's schematic pulls the Y nodes with the bias cell's currents. IIN goes to the TIA's
* summing node through a zero-volt source, so that the TIA's loop holds it as in the channel.
* Steered-away units dump into VCM, as in segnull, through a zero-volt source.
xbias iota nbias ncas refd vcm vdd 0 bias
xarray nbias ncas y0 y1 y2 y3 y4 y5 y6 yh refd 0 dac_array
xsteer iin dump y0 y1 y2 y3 y4 y5 y6 yh codelo codelo codelo codelo codelo codelo codelo codehi vdd 0 dac_steer
VSENSE iin sum 0
VDUMP dump vcm 0
xtia sum out vcm iota vdd 0 tia

* CODE 0, DONE HIGH
* as the bit buffers would hold it
RCODEL codelo 0 100
RCODEH vdd codehi 100

* OPERATING-POINT GUESSES
* as in the dac testbench
.param cx={(vdd-1.2)/0.12}
.nodeset v(xbias.ng)={0.1701-0.0549*cx} v(xbias.pg)={0.3680+0.1697*cx} v(xbias.sx)={0.0016+0.0003*cx}
+ v(xbias.fg)={0.5258+0.2771*cx} v(xbias.fw)={0.7475+0.2543*cx} v(xbias.fy)={0.5057-0.0881*cx}
+ v(xbias.fx)={0.3066-0.0125*cx} v(xbias.u)={0.9338+0.1858*cx} v(xbias.v)={0.0857-0.0609*cx}
+ v(xbias.su)={0.1875+0.0683*cx} v(xbias.sp)={0.7063-0.0440*cx} v(xbias.pd)={0.8002+0.1689*cx}
+ v(nbias)={0.1467-0.0564*cx} v(ncas)={0.3120-0.0406*cx} v(refd)={0.3476+0.0141*cx}
.nodeset v(y0)=0.35 v(y1)=0.35 v(y2)=0.35 v(y3)=0.35 v(y4)=0.35 v(y5)=0.35 v(y6)=0.35 v(yh)=0.35
+ v(xtia.xcore.xota.tail)=0.74 v(xtia.xcore.xota.foldl)=0.12 v(xtia.xcore.xota.foldr)=0.12
+ v(xtia.xcore.xota.mira)={vdd-0.51} v(xtia.xcore.xota.mirb)={vdd-0.65} v(xtia.xcore.xota.psl)={vdd-0.21}
+ v(xtia.xcore.xota.psr)={vdd-0.21} v(out)=0.35 v(sum)=0.35 v(iota)={vdd-0.49}

.option reltol=1e-4

.control
set num_threads=1
op

* The whole array must reach DUMP, so that a bias that did not start fails instead of showing
* no leakage.
let dump_na = -i(vdump) * 1e9
echo "op: $&dump_na nA into DUMP"
if dump_na < 10
  echo "error: the array's current does not reach DUMP"
  quit 1
end

let sum_error_mv = (v(sum) - v(vcm)) * 1000
if abs(sum_error_mv) > 20
  echo "error: the TIA does not hold IIN at VCM ($&sum_error_mv mV off)"
  quit 1
end

* The operating point resolves this current to about 0.007 pA.
let leak_pa = abs(i(vsense)) * 1e12
echo "leak_pa = $&leak_pa"
.endc

.end
