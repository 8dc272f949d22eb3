Segnull bias and DAC start-up after a supply ramp and from a dead core

.include $ROOT/spice/dac.spice
* BIAS AND DAC AT FULL SCALE
xbias iota nbias ncas refd vcm vdd 0 bias
xdac iin dump nbias ncas refd bits bits bits bits bits bits bits bits vdd 0 dac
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

* DEAD-STATE COPY
* A second copy on a supply held at vdd starts with its beta multiplier at zero current and
* SX low, so the start-up has to charge SX through its weak pull-up before it can act.
xbias_dead iota_dead nbias_dead ncas_dead refd_dead vcm vdd_dead 0 bias
xdac_dead iin_dead dump_dead nbias_dead ncas_dead refd_dead bits_dead bits_dead bits_dead bits_dead
+ bits_dead bits_dead bits_dead bits_dead vdd_dead 0 dac
rbits_dead vdd_dead bits_dead 100
viin_dead iin_dead 0 0.35
vdump_dead dump_dead 0 0.35
viota_dead ibias_dead iota_dead 0
xota_dead vcm vcm oout_dead ibias_dead vdd_dead 0 ota
cout_dead oout_dead 0 1p
vsup_dead vsup_dead 0 {vdd}
rsup_dead vsup_dead vdd_dead 1

.ic v(xbias_dead.pg)={vdd} v(xbias_dead.ps1)={vdd} v(xbias_dead.ps2)={vdd}
+ v(xbias_dead.ps4)={vdd} v(xbias_dead.ng)=0 v(xbias_dead.nr0)=0
+ v(xbias_dead.nr1)=0 v(xbias_dead.nr2)=0 v(xbias_dead.sx)=0 v(nbias_dead)=0 v(ncas_dead)=0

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

* RAMPS, AND THE DEAD STATE AT FULL SUPPLY
* The dead copy's supply is held at vdd and its .ic nodes are released at time zero of every
* transient, so the 10 us ramp's run also gives the dead start. Without uic the .ic nodes are held
* through the initial operating point, so every other node starts consistent with the dead core
* and no step kicks it alive.
* The 10 us ramp's run lasts 500 us past the ramp. The gate-line loop settles its last percent
* with a time constant of up to about 60 us (fast_hot), so the drift check over the last 100 us
* reads a settled bias and not the loop's linear tail.
set worst = 0
alter vlive dc = 0
foreach ramp 10e-6 1e-3
  if $ok = 1
    alter vtramp dc = $ramp
    if $ramp eq 10e-6
      let stop = $ramp + 500e-6
      set stop = "$&stop"
      tran 0.1u $stop 0 0.5u
    else
      * The 1 ms ramp moves the supply by 0.6 mV in 0.5 us, and its run is ten times longer, so it
      * takes steps of up to 2 us and ends 300 us after the ramp, where it has long settled.
      let stop = $ramp + 300e-6
      set stop = "$&stop"
      tran 0.1u $stop 0 2u
    end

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
    * A case that never settles counts as the whole run, so the row fails and not the bench.
    let last = length(time) - 1
    if outside[last] gt 0
      echo "ramp $ramp s: not within 1% of the live operating point at the end"
      let ready = ($stop - $ramp) * 1e6
    end

    * Drift over the last 100 us must stay well inside the band, so a slow creep fails.
    let late = time gt ($stop - 100e-6)
    let creep_nbias = (vecmax(late * v(nbias)) - vecmin(late * v(nbias) + (1 - late) * 10)) / $nbias_op
    let creep_fs = (vecmax(late * sink) - vecmin(late * sink + (1 - late))) / $fs_op
    echo "ramp $ramp s: ready after $&ready us, late drift nbias $&creep_nbias, full scale $&creep_fs"
    if (creep_nbias gt 0.002) or (creep_fs gt 0.002)
      echo "ramp $ramp s: still creeping"
      let ready = ($stop - $ramp) * 1e6
    end

    if ready gt $worst
      set worst = "$&ready"
    end

    if $ramp eq 10e-6
      let err_nbias = abs(v(nbias_dead) / $nbias_op - 1)
      let err_ncas = abs(v(ncas_dead) / $ncas_op - 1)
      let err_iota = abs(i(viota_dead) / $iota_op - 1)
      let sink = -i(viin_dead)
      let err_fs = abs(sink / $fs_op - 1)
      let outside = (err_nbias gt 0.01) + (err_ncas gt 0.01) + (err_iota gt 0.01) + (err_fs gt 0.01)
      let last_out = vecmax((outside gt 0) * time)
      let settled = time gt last_out
      let ready = vecmin(settled * time + (1 - settled) * $stop) * 1e6
      let first_ng = v(xbias_dead.ng)[0]
      let first_pg = v(xbias_dead.pg)[0]
      let first_fs = sink[0] * 1e9
      echo "dead start: ng $&first_ng V, pg $&first_pg V, full scale $&first_fs nA at time zero"
      if outside[last] gt 0
        echo "dead start: not within 1% of the live operating point at the end"
        let ready = $stop * 1e6
      end
      let creep_fs = (vecmax(late * sink) - vecmin(late * sink + (1 - late))) / $fs_op
      if creep_fs gt 0.002
        echo "dead start: still creeping"
        let ready = $stop * 1e6
      end
      echo "dead start: ready after $&ready us"
      set dead_ready = "$&ready"
      echo "dead_ready_us = $dead_ready"
      if $dead_ready gt $worst
        set worst = $dead_ready
      end
    end
  end
end

if $ok = 1
  echo "ready_us = $worst"
end
.endc

.end
