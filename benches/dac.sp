Segnull DAC transfer over every code, on-chip bias

.include $ROOT/spice/tia.spice
.include $ROOT/spice/dac.spice

* BIAS AND DAC
xbias iota nbias ncas vdd 0 bias
xdac iin dump nbias ncas b0 b1 b2 b3 b4 b5 b6 done vdddac 0 dac

* The TIA loads IOTA, its summing node left to the feedback alone.
xtia sum out vcm iota vdd 0 tia
vcm vcm 0 0.35

* SUPPLY AND HELD NODES
vdd vdd 0 {vdd}
vdddac vdd vdddac 0
viin iin 0 0.35
vdump dump 0 0.35

* CODE AND DONE
* The code is one swept source, and each bit is a rail-to-rail copy of one binary digit of it.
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

* ALL CODES, DONE HIGH
if $ok = 1
  dc vcode 0 127 1
  let sink = -i(viin)
  if length(sink) = 128
    wrdata dac_codes.txt sink
  else
    echo "ERROR: code sweep stopped early"
  end
end

* HALF UNIT AT CODE 64
if $ok = 1
  alter vcode dc = 64
  dc vdonesel 0 1 1
  let sink = -i(viin)
  if length(sink) = 2
    wrdata dac_half.txt sink
  else
    echo "ERROR: DONE sweep stopped early"
  end
end
.endc

.end
