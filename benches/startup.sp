Segnull bias and DAC start-up after a supply ramp

.include $ROOT/spice/dac.spice
* BIAS AND DAC AT FULL SCALE
xbias iota nbias ncas vdd 0 bias
xdac iin dump nbias ncas bits bits bits bits bits bits bits bits vdd 0 dac
rbits vdd bits 100
viin iin 0 0.35
vdump dump 0 0.35

* OTA AS THE LOAD OF IOTA
viota ibias iota 0
vcm vcm 0 0.35
xota vcm vcm oout ibias vdd 0 ota
cout oout 0 1p

* SUPPLY
* live = 1 holds the supply at vdd for the reference operating point, tramp sets the ramp.
vlive live 0 1
vtramp tramp 0 10u
bsup vsup 0 v = {vdd} * max(v(live), min(time / v(tramp), 1))
rsup vsup vdd 1

.option method=gear reltol=1e-4

.control
set num_threads=1
set ok = 1

* LIVE OPERATING POINT
op
let sink = -i(viin)
let fs_na = sink * 1e9
set nbias_op = "$&v(nbias)"
set ncas_op = "$&v(ncas)"
set iota_op = "$&i(viota)"
set fs_op = "$&sink"
echo "live op: nbias $nbias_op V, ncas $ncas_op V, iota $iota_op A, full scale $&fs_na nA"
if fs_na lt 60
  echo "ERROR: the operating point is not live"
  set ok = 0
end

* RAMPS
set worst = 0
alter vlive dc = 0
foreach ramp 10e-6 1e-3
  if $ok = 1
    alter vtramp dc = $ramp
    let stop = $ramp + 400e-6
    set stop = "$&stop"
    tran 0.1u $stop 0 0.5u

    let err_nbias = abs(v(nbias) / $nbias_op - 1)
    let err_ncas = abs(v(ncas) / $ncas_op - 1)
    let err_iota = abs(i(viota) / $iota_op - 1)
    let sink = -i(viin)
    let err_fs = abs(sink / $fs_op - 1)
    let outside = (err_nbias gt 0.01) + (err_ncas gt 0.01) + (err_iota gt 0.01) + (err_fs gt 0.01)
    let last_out = vecmax((outside gt 0) * time)
    let settled = time gt last_out
    let first_in = vecmin(settled * time + (1 - settled) * $stop)
    let ready = (first_in - $ramp) * 1e6
    let last = length(time) - 1
    if outside[last] gt 0
      echo "ERROR: ramp $ramp s: not within 1% of the live operating point at the end"
      set ok = 0
    end

    * Drift over the last 100 us must stay well inside the band, so a slow creep fails.
    let late = time gt ($stop - 100e-6)
    let creep_nbias = (vecmax(late * v(nbias)) - vecmin(late * v(nbias) + (1 - late) * 10)) / $nbias_op
    let creep_fs = (vecmax(late * sink) - vecmin(late * sink + (1 - late))) / $fs_op
    echo "ramp $ramp s: ready after $&ready us, late drift nbias $&creep_nbias, full scale $&creep_fs"
    if (creep_nbias gt 0.002) or (creep_fs gt 0.002)
      echo "ERROR: ramp $ramp s: still creeping"
      set ok = 0
    end

    if ready gt $worst
      set worst = "$&ready"
    end
  end
end

if $ok = 1
  echo "ready_us = $worst"
end
.endc

.end
