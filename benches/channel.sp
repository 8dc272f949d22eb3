Segnull channel: calibration at 1, 30 and 60 nA and a 6 nA blockade step

.include $ROOT/spice/tia.spice
.include $ROOT/build/netlist/vcmf.spice
.include $ROOT/spice/segnull.spice
.include $ROOT/spice/dac.spice
.include sg13g2_stdcell.spice

.param vcm=0.35
* KLU serves the transient; it breaks .noise, which this testbench does not run.
.option method=gear reltol=1e-4 klu

* LANES AND RESET
* Baseline, membrane capacitance, series resistance and VCM offset of each lane, the reset
* waveform, an event on every lane (evtna from tevt to tevtend, none by default) and the blockade.
* The crossing runs write their own cases over this block.
.param base0=1n base1=30n base2=60n
.param cpore0=10p cpore1=10p cpore2=10p
.param rs0=5k rs1=5k rs2=5k
.param dvcm0=0 dvcm1=0 dvcm2=0
.param release=12u reassert=400u rerelease=410u
.param evtna=0 tevt=1 tevtend=2
.param tblk=142u tstop=163u

.csparam tstop={tstop}

* CLOCK AND RESET
* RST_N can be asserted again and released once more, for a search that is cut short.
Vclk clk 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
Vrst rst_n 0 pwl(0 0 {release} 0 {release+5n} {vdd} {reassert} {vdd} {reassert+5n} 0 {rerelease} 0 {rerelease+5n} {vdd})

* DIGITAL SUPPLY FOR THE BIT BUFFERS
Vdig vdig_src 0 {vdd}
Rdig vdig_src vdig 1

* BLOCKADE STEP, 1 nA per volt of blk, on lane 2
Vblk blk 0 pwl(0 0 {tblk} 0 {tblk+0.1u} 6)

* LANE 1, 30 NA BY DEFAULT
* Lane 1 comes first. A mismatch sample draws its devices in netlist order, so the model's lane
* testbench, which opens with the same lines, gets the same 30 nA die for the same seed.
Vdd1 vdd1_src 0 {vdd}
Rdd1 vdd1_src vdd1 1
Vcm1 vcm1_src 0 {vcm+dvcm1}
Rcm1 vcm1_src vcm1 100
Rclk1 clk clk1 100
Vel1 el1 0 {vcm+dvcm1+0.1}
Rs1 el1 pore1 {rs1}
Rpore1 pore1 iin1 {0.1/base1-rs1}
Cpore1 pore1 iin1 {cpore1}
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

* LANE 0, 1 NA BY DEFAULT
Vdd0 vdd0_src 0 {vdd}
Rdd0 vdd0_src vdd0 1
Vcm0 vcm0_src 0 {vcm+dvcm0}
Rcm0 vcm0_src vcm0 100
Rclk0 clk clk0 100
Vel0 el0 0 {vcm+dvcm0+0.1}
Rs0 el0 pore0 {rs0}
Rpore0 pore0 iin0 {0.1/base0-rs0}
Cpore0 pore0 iin0 {cpore0}
Cext0 vout0 0 1p
xch0 iin0 vout0 vcm0 clk0 cmp0 b0_0 b0_1 b0_2 b0_3 b0_4 b0_5 b0_6 done0 vdd0 0 segnull
xbuf0_0 b0_0 b0_0_d vdig 0 sg13g2_buf_1
xbuf0_1 b0_1 b0_1_d vdig 0 sg13g2_buf_1
xbuf0_2 b0_2 b0_2_d vdig 0 sg13g2_buf_1
xbuf0_3 b0_3 b0_3_d vdig 0 sg13g2_buf_1
xbuf0_4 b0_4 b0_4_d vdig 0 sg13g2_buf_1
xbuf0_5 b0_5 b0_5_d vdig 0 sg13g2_buf_1
xbuf0_6 b0_6 b0_6_d vdig 0 sg13g2_buf_1
xbuf0_done done0 done0_d vdig 0 sg13g2_buf_1

* LANE 2, 60 NA BY DEFAULT
Vdd2 vdd2_src 0 {vdd}
Rdd2 vdd2_src vdd2 1
Vcm2 vcm2_src 0 {vcm+dvcm2}
Rcm2 vcm2_src vcm2 100
Rclk2 clk clk2 100
Vel2 el2 0 {vcm+dvcm2+0.1}
Rs2 el2 pore2 {rs2}
Rpore2 pore2 iin2 {0.1/base2-rs2}
Cpore2 pore2 iin2 {cpore2}
Cext2 vout2 0 1p
xch2 iin2 vout2 vcm2 clk2 cmp2 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 b2_6 done2 vdd2 0 segnull
xbuf2_0 b2_0 b2_0_d vdig 0 sg13g2_buf_1
xbuf2_1 b2_1 b2_1_d vdig 0 sg13g2_buf_1
xbuf2_2 b2_2 b2_2_d vdig 0 sg13g2_buf_1
xbuf2_3 b2_3 b2_3_d vdig 0 sg13g2_buf_1
xbuf2_4 b2_4 b2_4_d vdig 0 sg13g2_buf_1
xbuf2_5 b2_5 b2_5_d vdig 0 sg13g2_buf_1
xbuf2_6 b2_6 b2_6_d vdig 0 sg13g2_buf_1
xbuf2_done done2 done2_d vdig 0 sg13g2_buf_1

Gblk iin2 0 blk 0 1n

* EVENT ON EVERY LANE, 1 nA per volt of evt
Vevt evt 0 pwl(0 0 {tevt} 0 {tevt+0.1u} {evtna} {tevtend} {evtna} {tevtend+0.1u} 0)
Gevt0 iin0 0 evt 0 1n
Gevt1 iin1 0 evt 0 1n
Gevt2 iin2 0 evt 0 1n

* SEARCH LOGIC IN ICARUS
* One threshold, so that a slow edge never passes through an unknown level: the logic would see
* a falling clock edge twice, as 1 to x and x to 0.
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=5n t_fall=5n
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/segnull_sar_triple.vvp"]
ain [clk rst_n cmp2 cmp1 cmp0] [d_clk d_rst_n d_cmp2 d_cmp1 d_cmp0] to_logic
asearch [d_clk d_rst_n d_cmp2 d_cmp1 d_cmp0] [d_done2 d_b2_6 d_b2_5 d_b2_4 d_b2_3 d_b2_2 d_b2_1 d_b2_0 d_done1 d_b1_6 d_b1_5 d_b1_4 d_b1_3 d_b1_2 d_b1_1 d_b1_0 d_done0 d_b0_6 d_b0_5 d_b0_4 d_b0_3 d_b0_2 d_b0_1 d_b0_0] search
aout [d_done2 d_b2_6 d_b2_5 d_b2_4 d_b2_3 d_b2_2 d_b2_1 d_b2_0 d_done1 d_b1_6 d_b1_5 d_b1_4 d_b1_3 d_b1_2 d_b1_1 d_b1_0 d_done0 d_b0_6 d_b0_5 d_b0_4 d_b0_3 d_b0_2 d_b0_1 d_b0_0] [done2_d b2_6_d b2_5_d b2_4_d b2_3_d b2_2_d b2_1_d b2_0_d done1_d b1_6_d b1_5_d b1_4_d b1_3_d b1_2_d b1_1_d b1_0_d done0_d b0_6_d b0_5_d b0_4_d b0_3_d b0_2_d b0_1_d b0_0_d] to_analog

.control
set num_threads=1

* CALIBRATION AND BLOCKADE
save v(xch2.nbias) v(xch0.vcmf) v(xch1.vcmf) v(xch2.vcmf) v(clk) v(rst_n) v(blk) v(vout0) v(iin0) v(done0) v(b0_0) v(b0_1) v(b0_2) v(b0_3) v(b0_4) v(b0_5) v(b0_6) v(vout1) v(iin1) v(done1) v(vout2) v(iin2) v(done2) v(b1_0) v(b1_1) v(b1_2) v(b1_3) v(b1_4) v(b1_5) v(b1_6) v(b2_0) v(b2_1) v(b2_2) v(b2_3) v(b2_4) v(b2_5) v(b2_6) i(vdd0) i(vdd1) i(vdd2)
* Icarus runs once in a session, so the operating point is read from the first point of the transient.
tran 0.5u $&tstop
set wr_singlescale
set wr_vecnames
let op_vout_60 = v(vout2)[0]
let op_nbias = v(xch2.nbias)[0]
echo "op_vout_60 = $&op_vout_60"
echo "op_nbias = $&op_nbias"
wrdata channel.dat v(xch0.vcmf) v(xch1.vcmf) v(xch2.vcmf) v(clk) v(rst_n) v(blk) v(vout0) v(iin0) v(done0) v(b0_0) v(b0_1) v(b0_2) v(b0_3) v(b0_4) v(b0_5) v(b0_6) v(vout1) v(iin1) v(done1) v(vout2) v(iin2) v(done2) v(b1_0) v(b1_1) v(b1_2) v(b1_3) v(b1_4) v(b1_5) v(b1_6) v(b2_0) v(b2_1) v(b2_2) v(b2_3) v(b2_4) v(b2_5) v(b2_6) i(vdd0) i(vdd1) i(vdd2)
.endc
.end
