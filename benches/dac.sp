Segnull DAC transfer over every code, on-chip bias

.include $ROOT/spice/tia.spice
.include $ROOT/spice/dac.spice

* BIAS AND DAC
xbias iota nbias ncas refd vcm vdd 0 bias
xdac iin dump nbias ncas refd b0 b1 b2 b3 b4 b5 b6 done vdddac 0 dac

* The TIA loads IOTA, its summing node left to the feedback alone.
xtia sum out vcm iota vdd 0 tia
vcm vcm 0 0.35

* SUPPLY AND HELD NODES
vdd vdd 0 {vdd}
vdddac vdd vdddac 0
viin iin 0 0.35
vdump dump 0 0.35

* CODE AND DONE
* The code is one source, and each bit is a rail-to-rail copy of one binary digit of it.
vcode code 0 127
vdonesel donesel 0 1
bb0 b0s 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bb1 b1s 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bb2 b2s 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bb3 b3s 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bb4 b4s 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bb5 b5s 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bb6 b6s 0 v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bdone dones 0 v = {vdd} * v(donesel)
rb0 b0s b0 100
rb1 b1s b1 100
rb2 b2s b2 100
rb3 b3s b3 100
rb4 b4s b4 100
rb5 b5s b5 100
rb6 b6s b6 100
rdone dones done 100

* OPERATING-POINT GUESSES
* The bias cell's nodes as the tt, slow_cold and fast_hot operating points put them, linear in
* cx, which places the corner by its supply: -1 at slow_cold, 0 at tt, +1 at fast_hot.
.param cx={(vdd-1.2)/0.12}
.nodeset v(xbias.ng)={0.1701-0.0549*cx} v(xbias.pg)={0.3680+0.1697*cx} v(xbias.sx)={0.0016+0.0003*cx}
+ v(xbias.fg)={0.5258+0.2771*cx} v(xbias.fw)={0.7475+0.2543*cx} v(xbias.fy)={0.5057-0.0881*cx}
+ v(xbias.fx)={0.3066-0.0125*cx} v(xbias.u)={0.9338+0.1858*cx} v(xbias.v)={0.0857-0.0609*cx}
+ v(xbias.su)={0.1875+0.0683*cx} v(xbias.sp)={0.7063-0.0440*cx} v(xbias.pd)={0.8002+0.1689*cx}
+ v(nbias)={0.1467-0.0564*cx} v(ncas)={0.3120-0.0406*cx} v(refd)={0.3476+0.0141*cx}
* The steered drains at VCM and the OTA's inner nodes as in the tia testbench. With the bias
* cell's guesses they let Newton start near the answer, with no gmin stepping.
.nodeset v(xdac.y0)=0.35 v(xdac.y1)=0.35 v(xdac.y2)=0.35 v(xdac.y3)=0.35 v(xdac.y4)=0.35 v(xdac.y5)=0.35
+ v(xdac.y6)=0.35 v(xdac.yh)=0.35 v(xtia.xcore.xota.tail)=0.74 v(xtia.xcore.xota.foldl)=0.12
+ v(xtia.xcore.xota.foldr)=0.12 v(xtia.xcore.xota.mira)={vdd-0.51} v(xtia.xcore.xota.mirb)={vdd-0.65}
+ v(xtia.xcore.xota.psl)={vdd-0.21} v(xtia.xcore.xota.psr)={vdd-0.21} v(out)=0.35 v(sum)=0.35
+ v(iota)={vdd-0.49}

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set ok = 1

* OPERATING POINT
op
let fs_op = -i(viin) * 1e9
let idle_na = i(vdddac) * 1e9
echo "op at code 127: nbias $&v(nbias) V, ncas $&v(ncas) V, full scale $&fs_op nA, DAC supply $&idle_na nA"
if fs_op lt 10
  echo "ERROR: the bias did not start in the operating point"
  set ok = 0
end
let sink = -i(viin)
set sink_127 = "$&sink"

* BIT CURRENTS, DONE HIGH
* Both outputs are held at 0.35 V, so a unit carries the same current on either side of its
* steering pair and every code is the sum of its bits. Each bit is the sink at its own code less
* the sink at code 0, read at IIN, so the gate leakage of a high switch is in its bit as it is in
* the channel. Code 63 is simulated as it is, and dnl.py checks the sum against it and against
* code 127.
if $ok = 1
  alter vcode dc = 0
  op
  let sink = -i(viin)
  set sink_0 = "$&sink"
  foreach bit 0 1 2 3 4 5 6
    let code = 2 ^ $bit
    alter vcode dc = $&code
    op
    let weight = -i(viin) - $sink_0
    set weight_$bit = "$&weight"
  end
  alter vcode dc = 63
  op
  let sink = -i(viin)
  set sink_63 = "$&sink"
  * Code 64 with DONE high is the sum of code 0 and bit 6.
  let sink = $sink_0 + $weight_6
  set sink_64 = "$&sink"
  alter vcode dc = 64
  alter vdonesel dc = 0
  op
  let sink = -i(viin)
  set sink_half = "$&sink"

  * EVERY CODE BY SUPERPOSITION
  setplot new
  let code = vector(128)
  setscale code
  let sink = $sink_0 + $weight_0 * (code - 2 * floor(code / 2))
  let sink = sink + $weight_1 * (floor(code / 2) - 2 * floor(code / 4))
  let sink = sink + $weight_2 * (floor(code / 4) - 2 * floor(code / 8))
  let sink = sink + $weight_3 * (floor(code / 8) - 2 * floor(code / 16))
  let sink = sink + $weight_4 * (floor(code / 16) - 2 * floor(code / 32))
  let sink = sink + $weight_5 * (floor(code / 32) - 2 * floor(code / 64))
  let sink = sink + $weight_6 * floor(code / 64)
  wrdata dac_codes.txt sink

  * SIMULATED CODES
  setplot new
  let code = vector(2)
  let code[0] = 63
  let code[1] = 127
  setscale code
  let sink = vector(2)
  let sink[0] = $sink_63
  let sink[1] = $sink_127
  wrdata dac_simulated.txt sink

  * HALF UNIT AT CODE 64, DONE LOW THEN HIGH
  setplot new
  let done = vector(2)
  setscale done
  let sink = $sink_half * (1 - done) + $sink_64 * done
  wrdata dac_half.txt sink
end
.endc

.end
