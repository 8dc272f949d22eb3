Segnull comparator: static threshold and threshold in place, with the kickback between them

.include sg13g2_stdcell.spice
.include $ROOT/spice/tia.spice
.include $ROOT/build/netlist/vcmf.spice
.include $ROOT/spice/dac.spice

.param vcm=0.35
.param rpore=3.3283meg  $ 30 nA with 0.1 V across the pore and Rs
.param base=0 rate=0
.param start0=0 rate0=0 start1=0 rate1=0

* SUPPLIES AND CLOCK
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
VDDL vddl 0 {vdd}
VCLK clks 0 PULSE(0 {vdd} 5u 5n 5n 4.995u 10u)
RCLK clks clk 100

* STATIC COMPARATOR
* INP is a base and a ramp in series. Its reads at 0.5 mV and its decision time are taken in the
* comparator_reads testbench, which holds the static comparator alone.
VINN inns 0 {vcm}
RINN inns inn 100
VBASE inpa 0 {vcm + base}
BRAMP inpb inpa V = {rate} * time
RINP inpb inp 100
XCMP inp inn clk out vdd 0 comparator
XLOAD load out vddl 0 sg13g2_buf_1

* CODE 40, DONE HIGH
* the code of a 30 nA baseline, as the bit buffers would hold it
RCODEH vdda code_hi 100
RCODEL code_lo 0 100

* IN PLACE, NO EXTERNAL LOAD
VCM0 cms0 0 {vcm}
RCM0 cms0 vcm0 100
VEL0 el0 0 {vcm + 0.1}
RS0 el0 pore0 5k
RP0 pore0 iin0 {rpore}
CP0 pore0 iin0 10p
* The ramp is the stimulus of the threshold search, on top of the residual that the DAC leaves.
BSINK0 iin0 0 I = {start0} + {rate0} * time
XBIAS0 iota0 nbias0 ncas0 refd0 vcm0 vdda 0 bias
VDAC0 iin0 dac0 0
XDAC0 dac0 vcm0 nbias0 ncas0 refd0 code_lo code_lo code_lo code_hi code_lo code_hi code_lo code_hi vdda 0 dac
XTIA0 iin0 vout0 vcm0 iota0 vdda 0 tia
XREF0 vcm0 vcmf0 0 vcmf
XCMP0 vout0 vcmf0 clk cmp0 vdda 0 comparator
XLOAD0 load0 cmp0 vddl 0 sg13g2_buf_1

* IN PLACE, 1 PF EXTERNAL LOAD
VCM1 cms1 0 {vcm}
RCM1 cms1 vcm1 100
VEL1 el1 0 {vcm + 0.1}
RS1 el1 pore1 5k
RP1 pore1 iin1 {rpore}
CP1 pore1 iin1 10p
BSINK1 iin1 0 I = {start1} + {rate1} * time
XBIAS1 iota1 nbias1 ncas1 refd1 vcm1 vdda 0 bias
VDAC1 iin1 dac1 0
XDAC1 dac1 vcm1 nbias1 ncas1 refd1 code_lo code_lo code_lo code_hi code_lo code_hi code_lo code_hi vdda 0 dac
XTIA1 iin1 vout1 vcm1 iota1 vdda 0 tia
XREF1 vcm1 vcmf1 0 vcmf
XCMP1 vout1 vcmf1 clk cmp1 vdda 0 comparator
XLOAD1 load1 cmp1 vddl 0 sg13g2_buf_1
CEXT1 vout1 0 1p

* KLU serves the transient; it breaks .noise, which this testbench does not run.
.option method=gear reltol=1e-4 klu

.control
set num_threads=1

* OPERATING POINT
op
let vddv = v(vdd)
let bad = 0
foreach node xcmp.outp xcmp.outn xcmp0.outp xcmp0.outn xcmp1.outp xcmp1.outn
  if v($node) > 0.1 * vddv
    let bad = 1
  end
end
if abs(v(vout0) - 0.35) > 0.1
  let bad = 1
end
if abs(v(vout1) - 0.35) > 0.1
  let bad = 1
end
if bad > 0
  echo "error: operating point is not the reset state of a settled TIA"
  quit 1
end
set vddvalue = "$&vddv"

* The ramps start 0.6 nA above the residual that the pore and the DAC leave at this corner.
let start0 = (v(el0) - v(pore0)) / 5k - i(vdac0) - 0.6n
let start1 = (v(el1) - v(pore1)) / 5k - i(vdac1) - 0.6n
let residual_na = (start0 + 0.6n) * 1e9
echo "cmp_residual_na = $&residual_na"
set start0 = "$&start0"
set start1 = "$&start1"
save v(clk) v(out) v(inp) v(inn) v(cmp0) v(vout0) v(vcmf0) v(cmp1) v(vout1) v(vcmf1)

* THRESHOLD SEARCH
* Two ramps: a coarse one of 1 mV (0.15 nA) a cycle, then a fine one of 0.07 mV (0.02 nA) a cycle
* about the first flip. Each comparator is read 4 us after its rising edge, and its threshold is the
* mean of the settled input differences 50 ns before the last low and the first high decision.
* The fine current ramp starts 0.3 nA below the coarse flip, because the in-place threshold seen on
* the coarse ramp sits up to 0.15 nA higher than on the fine one.
set sbase = -4m
set srate = 100
set irate = 15u
set ncycles = 8
foreach pass 1 2
  alterparam base = $sbase
  alterparam rate = $srate
  alterparam start0 = $start0
  alterparam rate0 = $irate
  alterparam start1 = $start1
  alterparam rate1 = $irate
  reset
  let tstop = 10u * $ncycles
  tran 1n $&tstop 0 200n
  let dec_s = v(out)
  let dif_s = v(inp) - v(inn)
  let dec_a = v(cmp0)
  let dif_a = v(vout0) - v(vcmf0)
  let dec_b = v(cmp1)
  let dif_b = v(vout1) - v(vcmf1)
  linearize dec_s dif_s dec_a dif_a dec_b dif_b
  let dt = time[1] - time[0]
  let vddv = $vddvalue
  foreach ch s a b
    let decision = dec_$ch
    let difference = dif_$ch
    let flip = -1
    let k = 1
    while k < $ncycles
      let idx = floor((10u * k + 9u) / dt + 0.5)
      if flip < 0
        if decision[idx] > 0.5 * vddv
          let flip = k
        end
      end
      let k = k + 1
    end
    echo "ramp $pass of channel $ch flips at cycle $&flip"
    if flip < 2
      echo "error: ramp $pass of channel $ch found no flip"
      quit 1
    end
    let ihigh = floor((10u * flip + 5u - 50n) / dt + 0.5)
    let ilow = floor((10u * flip - 5u - 50n) / dt + 0.5)
    let thr = (difference[ihigh] + difference[ilow]) / 2
    set thr_$ch = "$&thr"
    let tflip = 10u * flip + 5u - 50n
    set tflip_$ch = "$&tflip"
    if $pass = 1
      let ifirst = floor((10u + 5u - 50n) / dt + 0.5)
      let ilast = floor((10u * ($ncycles - 1) + 5u - 50n) / dt + 0.5)
      let span = (difference[ilast] - difference[ifirst]) / ($irate * (time[ilast] - time[ifirst]))
      set rf_$ch = "$&span"
    end
  end
  let sbase = $thr_s - 0.7m
  let start0 = $start0 + $irate * $tflip_a - 0.3n
  let start1 = $start1 + $irate * $tflip_b - 0.3n
  set sbase = "$&sbase"
  set start0 = "$&start0"
  set start1 = "$&start1"
  set srate = 7
  set irate = 2u
  set ncycles = 18
end
if $rf_a < 1e6
  echo "error: transimpedance of the unloaded copy not measured"
  quit 1
end
if $rf_b < 1e6
  echo "error: transimpedance of the loaded copy not measured"
  quit 1
end

let cmp_thr_static_mv = $thr_s * 1000
let kick0 = abs($thr_a - $thr_s) / $rf_a
let kick1 = abs($thr_b - $thr_s) / $rf_b
let cmp_thr_inplace_0pf_mv = $thr_a * 1000
let cmp_thr_inplace_1pf_mv = $thr_b * 1000
if kick0 > kick1
  let cmp_thr_inplace_mv = $thr_a * 1000
  let cmp_kick_na = kick0 * 1e9
else
  let cmp_thr_inplace_mv = $thr_b * 1000
  let cmp_kick_na = kick1 * 1e9
end
let cmp_rf_mohm = $rf_a * 1e-6
echo "cmp_thr_static_mv = $&cmp_thr_static_mv"
echo "cmp_thr_inplace_0pf_mv = $&cmp_thr_inplace_0pf_mv"
echo "cmp_thr_inplace_1pf_mv = $&cmp_thr_inplace_1pf_mv"
echo "cmp_thr_inplace_mv = $&cmp_thr_inplace_mv"
echo "cmp_rf_mohm = $&cmp_rf_mohm"
echo "cmp_kick_na = $&cmp_kick_na"
.endc
