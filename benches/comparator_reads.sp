Segnull comparator: reads and decision time at 0.5 mV, static comparator

.include sg13g2_stdcell.spice

.param vcm=0.35
.param base=0 rate=0 amp=0

* SUPPLIES AND CLOCK
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
VCLK clks 0 PULSE(0 {vdd} 5u 5n 5n 4.995u 10u)
RCLK clks clk 100

* STATIC COMPARATOR
* INP is base, ramp and alternation in series, so one netlist serves every run. The comparator
* drives one sg13g2_buf_1 input, as the comparator testbench loads it, standing for the input of
* the search logic that it drives on the chip. The in-place copies, with the TIA and the DAC, are
* in the comparator testbench; this one holds only what the read test needs, so its 105 us
* transient does not carry two DAC arrays.
VINN inns 0 {vcm}
RINN inns inn 100
VBASE inpa 0 {vcm + base}
BRAMP inpb inpa V = {rate} * time
VALT inps inpb PULSE({-amp} {amp} 1u 5n 5n 9.995u 20u)
RINP inps inp 100
XCMP inp inn clk out vdd 0 comparator
XLOAD load out vddl 0 sg13g2_buf_1

.option method=gear reltol=1e-4

.control
set num_threads=1

* OPERATING POINT
op
let vddv = v(vdd)
if v(xcmp.outp) > 0.1 * vddv
  echo "error: operating point is not the reset state of the comparator"
  quit 1
end
if v(xcmp.outn) > 0.1 * vddv
  echo "error: operating point is not the reset state of the comparator"
  quit 1
end
set vddvalue = "$&vddv"
save v(clk) v(out) v(inp) v(inn) i(vdd)

* STATIC THRESHOLD
* The same two ramps as the comparator testbench: 1 mV a cycle, then 0.07 mV a cycle about the
* first flip. The comparator is read 4 us after its rising edge, and its threshold is the mean of
* the settled input differences 50 ns before the last low and the first high decision.
set sbase = -10m
set srate = 100
set ncycles = 20
foreach pass 1 2
  alterparam base = $sbase
  alterparam rate = $srate
  alterparam amp = 0
  reset
  let tstop = 10u * $ncycles
  tran 1n $&tstop 0 200n
  let decision = v(out)
  let difference = v(inp) - v(inn)
  linearize decision difference
  let dt = time[1] - time[0]
  let flip = -1
  let k = 1
  while k < $ncycles
    let idx = floor((10u * k + 9u) / dt + 0.5)
    if flip < 0
      if decision[idx] > 0.5 * $vddvalue
        let flip = k
      end
    end
    let k = k + 1
  end
  echo "ramp $pass flips at cycle $&flip"
  if flip < 2
    echo "error: ramp $pass found no flip"
    quit 1
  end
  let ihigh = floor((10u * flip + 5u - 50n) / dt + 0.5)
  let ilow = floor((10u * flip - 5u - 50n) / dt + 0.5)
  let thr = (difference[ihigh] + difference[ilow]) / 2
  set thr_s = "$&thr"
  let sbase = $thr_s - 0.7m
  set sbase = "$&sbase"
  set srate = 7
end
let cmp_thr_static_mv = $thr_s * 1000
echo "cmp_thr_static_mv = $&cmp_thr_static_mv"

* ALTERNATING OVERDRIVE
* The 0.5 mV overdrive is taken about the static threshold, so that a mismatch sample is tested
* about its own trip point.
alterparam base = $thr_s
alterparam rate = 0
alterparam amp = 0.5m
reset
tran 1n 104.98u 0 200n
let charge = integ(i(vdd))
let dec_s = v(out)
let clock = v(clk)
linearize dec_s clock charge
let dt = time[1] - time[0]
let half = 0.5 * $vddvalue

let errors = 0
let worst = 0
let lost = 0
let k = 0
while k < 10
  let expect = 1 - (k - 2 * floor(k / 2))

  * reads after the falling edge
  let ifall = floor((10u * (k + 1)) / dt + 0.5)
  let window = clock[ifall - 20, ifall + 40]
  let ifall = ifall - 20 + floor(mean(window gt half) * length(window gt half) + 0.5)
  foreach offset 1n 2.5u 4.9u
    let iread = ifall + floor($offset / dt + 0.5)
    if (dec_s[iread] > half) ne expect
      let errors = errors + 1
    end
  end

  * decision time from the rising edge
  if k > 0
    let irise = floor((10u * k + 5u) / dt + 0.5)
    let window = clock[irise - 20, irise + 40]
    let irise = irise - 20 + floor(mean(window lt half) * length(window lt half) + 0.5)
    let trise = time[irise - 1] + dt * (half - clock[irise - 1]) / (clock[irise] - clock[irise - 1])
    let j = irise
    let icross = -1
    while j < irise + 1000
      if (dec_s[j] > half) = expect
        let icross = j
        break
      end
      let j = j + 1
    end
    if icross < 0
      let lost = lost + 1
    else
      let tcross = time[icross - 1] + dt * (half - dec_s[icross - 1]) / (dec_s[icross] - dec_s[icross - 1])
      if tcross - trise > worst
        let worst = tcross - trise
      end
    end
  end
  let k = k + 1
end
let cmp_errors = errors + lost
echo "cmp_errors = $&cmp_errors"
if lost > 0
  echo "error: OUT did not switch within 1 us of $&lost rising edges"
  quit 1
end
let cmp_decide_ns = worst * 1e9
echo "cmp_decide_ns = $&cmp_decide_ns"

let istart = floor(20u / dt + 0.5)
let istop = floor(100u / dt + 0.5)
let cmp_idd_ua = -(charge[istop] - charge[istart]) / (time[istop] - time[istart]) * 1e6
echo "cmp_idd_ua = $&cmp_idd_ua"
.endc

.end
