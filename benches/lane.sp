Segnull lane for the channel model: offset, Rf, DAC bits, bandwidth and noise

.include $ROOT/spice/tia.spice
.include $ROOT/build/netlist/vcmf.spice
.include $ROOT/spice/segnull.spice
.include $ROOT/spice/dac.spice
.include sg13g2_stdcell.spice

.param vcm=0.35
.param base=1f shift=0
.option method=gear reltol=1e-4

* LANE
* The lines up to the last buffer repeat lane 1 of the channel testbench in its order. A mismatch
* sample draws its devices in netlist order, so this lane is the same die as the channel's 30 nA
* lane for the same seed. The pore current is set by base and by shift on the electrode.
Vdd1 vdd1_src 0 {vdd}
Rdd1 vdd1_src vdd1 1
Vcm1 vcm1_src 0 {vcm}
Rcm1 vcm1_src vcm1 100
Rclk1 clk clk1 100
Vel1 el1 0 {vcm+0.1+shift}
Rs1 el1 pore1 5k
Rpore1 pore1 iin1 {0.1/base-5k}
Cpore1 pore1 iin1 10p
Cext1 vout1 0 1p
xch1 iin1 vout1 vcm1 clk1 cmp1 b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 done1 vdd1 0 segnull
xbuf1_0 b1_0 b1_0_d vdig 0 sg13g2_buf_1
xbuf1_1 b1_1 b1_1_d vdig 0 sg13g2_buf_1
xbuf1_2 b1_2 b1_2_d vdig 0 sg13g2_buf_1
xbuf1_3 b1_3 b1_3_d vdig 0 sg13g2_buf_1
xbuf1_4 b1_4 b1_4_d vdig 0 sg13g2_buf_1
xbuf1_5 b1_5 b1_5_d vdig 0 sg13g2_buf_1
xbuf1_6 b1_6 b1_6_d vdig 0 sg13g2_buf_1
xbuf1_done done1 done1_d vdig 0 sg13g2_buf_1

* CLOCK AND DIGITAL SUPPLY
Vclk clk 0 pulse(0 {vdd} 0.5u 5n 5n 4.995u 10u)
Vdig vdig_src 0 {vdd}
Rdig vdig_src vdig 1

* BITS AND DONE
* Code 0 with DONE high, or code 64 with DONE low when search is 1.
vsearch search 0 0
bb0 b0s 0 v = 0
bb1 b1s 0 v = 0
bb2 b2s 0 v = 0
bb3 b3s 0 v = 0
bb4 b4s 0 v = 0
bb5 b5s 0 v = 0
bb6 b6s 0 v = {vdd} * v(search)
bdone dones 0 v = {vdd} * (1 - v(search))
rb0 b0s b1_0_d 100
rb1 b1s b1_1_d 100
rb2 b2s b1_2_d 100
rb3 b3s b1_3_d 100
rb4 b4s b1_4_d 100
rb5 b5s b1_5_d 100
rb6 b6s b1_6_d 100
rdone dones done1_d 100

* TEST CURRENT FOR AC AND NOISE
Itest 0 iin1 dc 0 ac 1

* OPERATING-POINT GUESSES
* The bias cell's nodes as the tt, slow_cold and fast_hot operating points put them, linear in
* cx, which places the corner by its supply: -1 at slow_cold, 0 at tt, +1 at fast_hot; the
* steered drains at VCM, the OTA's inner nodes as in the tia testbench, and the comparator's
* latch in one state. At tt they spare two of the four operating points a gmin stepping over the
* whole lane, with the same figures.
.param cx={(vdd-1.2)/0.12}
.nodeset v(xch1.xbias.ng)={0.1701-0.0549*cx} v(xch1.xbias.pg)={0.3680+0.1697*cx}
+ v(xch1.xbias.sx)={0.0016+0.0003*cx} v(xch1.xbias.fg)={0.5258+0.2771*cx} v(xch1.xbias.fw)={0.7475+0.2543*cx}
+ v(xch1.xbias.fy)={0.5057-0.0881*cx} v(xch1.xbias.fx)={0.3066-0.0125*cx} v(xch1.xbias.u)={0.9338+0.1858*cx}
+ v(xch1.xbias.v)={0.0857-0.0609*cx} v(xch1.xbias.su)={0.1875+0.0683*cx} v(xch1.xbias.sp)={0.7063-0.0440*cx}
+ v(xch1.xbias.pd)={0.8002+0.1689*cx} v(xch1.nbias)={0.1467-0.0564*cx} v(xch1.ncas)={0.3120-0.0406*cx}
+ v(xch1.refd)={0.3476+0.0141*cx}
.nodeset v(xch1.xdac.y0)=0.35 v(xch1.xdac.y1)=0.35 v(xch1.xdac.y2)=0.35 v(xch1.xdac.y3)=0.35
+ v(xch1.xdac.y4)=0.35 v(xch1.xdac.y5)=0.35 v(xch1.xdac.y6)=0.35 v(xch1.xdac.yh)=0.35
+ v(xch1.xtia.xcore.xota.tail)=0.74 v(xch1.xtia.xcore.xota.foldl)=0.12 v(xch1.xtia.xcore.xota.foldr)=0.12
+ v(xch1.xtia.xcore.xota.mira)={vdd-0.51} v(xch1.xtia.xcore.xota.mirb)={vdd-0.65}
+ v(xch1.xtia.xcore.xota.psl)={vdd-0.21} v(xch1.xtia.xcore.xota.psr)={vdd-0.21} v(xch1.iota)={vdd-0.49}
+ v(xch1.xcmp.q)=0 v(xch1.xcmp.qb)={vdd}

.control
set num_threads=1

* OPERATING POINT, NO PORE CURRENT
op
if v(xch1.xbias.ng) lt 0.1
  echo "error: the bias did not start, ng = $&v(xch1.xbias.ng)"
  quit 1
end
if abs(v(iin1) - v(vcm1)) gt 0.1
  echo "error: the TIA does not hold IIN, iin = $&v(iin1)"
  quit 1
end

* OFFSET, BITS AND HALF UNIT
* At code 0 with DONE high every unit is dumped, and each bit's current is that of its dump-side
* switch. The switches are named as in the schematic, and benches/command.py puts in the names
* of an extracted cell. The VCM source can't serve as the meter, because about 0.4 nA also
* reaches VCM from VCMF.
let vcm_lane = v(vcm1)
let vcmf_lane = v(xch1.vcmf)
let vos = v(iin1) - v(vcm1)
let drop0 = v(iin1) - v(vout1)
let bit0 = @n.xch1.xdac.xsteer.xmsd0.nsg13_lv_nmos[ids]
let bit1 = @n.xch1.xdac.xsteer.xmsd1.nsg13_lv_nmos[ids]
let bit2 = @n.xch1.xdac.xsteer.xmsd2.nsg13_lv_nmos[ids]
let bit3 = @n.xch1.xdac.xsteer.xmsd3.nsg13_lv_nmos[ids]
let bit4 = @n.xch1.xdac.xsteer.xmsd4.nsg13_lv_nmos[ids]
let bit5 = @n.xch1.xdac.xsteer.xmsd5.nsg13_lv_nmos[ids]
let bit6 = @n.xch1.xdac.xsteer.xmsd6.nsg13_lv_nmos[ids]
let half = @n.xch1.xdac.xsteer.xmsdh.nsg13_lv_nmos[ids]
let leak = @n.xch1.xdac.xsteer.xmsi0.nsg13_lv_nmos[ids] + @n.xch1.xdac.xsteer.xmsi6.nsg13_lv_nmos[ids]
if abs(leak) gt 1e-12
  echo "error: $&leak A passes the IIN-side switches at code 0"
  quit 1
end
echo "lane_vcm_v = $&vcm_lane"
echo "lane_vcmf_v = $&vcmf_lane"
echo "lane_vos_v = $&vos"
echo "lane_bit0_a = $&bit0"
echo "lane_bit1_a = $&bit1"
echo "lane_bit2_a = $&bit2"
echo "lane_bit3_a = $&bit3"
echo "lane_bit4_a = $&bit4"
echo "lane_bit5_a = $&bit5"
echo "lane_bit6_a = $&bit6"
echo "lane_half_a = $&half"
set drop0 = "$&drop0"

* RF
* Rf is the slope of the drop across it over the pore current, at 30 nA with the electrode 50 mV
* either side of VCM, where the pore carries 15 nA either way and VOUT stays within 75 mV of VCM.
* The OTA's linear output range comes from swing.sp, which holds the same OTA open loop.
* The pore resistor is altered in place, with no reset, so the circuit is not read again.
alter rpore1 = {0.1/30n-5k}
dc vel1 0.4 0.3 -0.05
let points = length(v(vout1))
if points ne 3
  echo "error: the electrode sweep stopped after $&points points"
  quit 1
end
let pore = (v(el1) - v(pore1)) / 5k
let drop = v(iin1) - v(vout1)
let rf = (drop[0] - drop[2]) / (pore[0] - pore[2])
if rf lt 1e6
  echo "error: Rf of $&rf ohm"
  quit 1
end
let irf0 = $drop0 / rf
echo "lane_rf_ohm = $&rf"
echo "lane_irf0_a = $&irf0"

* BANDWIDTH
* At code 64 with the half unit and a 45 nA pore, near the middle of the search.
alter rpore1 = {0.1/45n-5k}
alter vsearch dc = 1
ac dec 20 1k 10meg
let gain_db = db(mag(v(vout1)))
let corner_db = gain_db[0] - 3
let bw = -1
meas ac bw when gain_db=$&corner_db fall=1
if bw lt 1e3
  echo "error: no -3 dB point"
  quit 1
end
echo "lane_bw_hz = $&bw"

* NOISE AT THE COMPARATOR INPUT
* The comparator is held in its reset phase, so this is a static estimate of what it sees.
noise v(vout1, xch1.vcmf) itest dec 10 100 10meg
let noise_rms = onoise_total
echo "lane_noise_v = $&noise_rms"
.endc
.end
