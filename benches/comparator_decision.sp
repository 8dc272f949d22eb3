Segnull comparator: decision time at 0.5 mV, alternating, driven as in the channel

.include sg13g2_stdcell.spice
.include $ROOT/build/netlist/vcmf.spice

.param vcm=0.35 amp=0.5m

* SUPPLY AND CLOCK
VDD vdd 0 {vdd}
VCLK clks 0 PULSE(0 {vdd} 5u 5n 5n 4.995u 10u)
RCLK clks clk 100

* INPUTS
* INN is the channel's reference, VCM through the VCMF filter. INP stands for the TIA output,
* whose closed-loop output impedance peaks near 170 kohm at 400 kHz and falls to 6 kohm at
* 100 MHz (tt): 150 kohm and 0.5 pF. It alternates by 0.5 mV about VCM each cycle, so that OUT
* switches on every rising edge.
VCM vcms 0 {vcm}
RCM vcms vcm 100
XREF vcm inn 0 vcmf
VIN ins 0 PULSE({vcm - amp} {vcm + amp} 1u 5n 5n 9.995u 20u)
RIN ins inp 150k
CIN inp 0 0.5p

* COMPARATOR AND ITS LOAD
* One sg13g2_buf_1 input stands for the search logic's flop.
XCMP inp inn clk out vdd 0 comparator
XLOAD load out vdd 0 sg13g2_buf_1

.option method=gear reltol=1e-4

.control
set num_threads=1

* OPERATING POINT
op
let half = 0.5 * v(vdd)
if v(xcmp.outp) > 0.2 * half
  echo "error: operating point is not the reset state of the comparator"
  quit 1
end
if v(xcmp.outn) > 0.2 * half
  echo "error: operating point is not the reset state of the comparator"
  quit 1
end
set half = "$&half"
save v(clk) v(out)

* DECISIONS
* The first edge finds the latch in its power-up state and is not timed.
tran 1n 60u 0 200n
let worst = 0
let wrong = 0
let k = 1
while k < 6
  let start = 10u * k + 4u
  let settle = start + 4u
  let decision = -1
  meas tran decision find v(out) at=$&settle
  let expect = 1 - (k - 2 * floor(k / 2))
  if (decision > $half) ne expect
    let wrong = wrong + 1
  else
    let delay = -1
    meas tran delay trig v(clk) val=$half td=$&start rise=1 targ v(out) val=$half td=$&start cross=1
    if delay le 0
      let wrong = wrong + 1
    end
    if delay > worst
      let worst = delay
    end
  end
  let k = k + 1
end
if wrong > 0
  echo "error: $&wrong of 5 decisions wrong or not taken"
  quit 1
end
let decision_ns = worst * 1e9
echo "decision_ns = $&decision_ns"
.endc

.end
