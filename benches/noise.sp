Segnull input-referred noise with a 60 nA baseline cancelled

.include $ROOT/spice/tia.spice
.include $ROOT/build/netlist/vcmf.spice
.include $ROOT/spice/segnull.spice
.include $ROOT/spice/dac.spice

.param vcm=0.35
.option method=gear reltol=1e-4

* SUPPLY AND REFERENCES
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 100

* The comparator is held in its reset phase, so its noise is a static estimate.
Vclk clk 0 0

* CODE
* The search below sets these sources as the logic would, with DONE high.
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vb5 b5 0 0
Vb6 b6 0 {vdd}
Vdone done 0 {vdd}

* PORE, NOISELESS
* Electrode at VCM + 0.1 V, 60 nA through Rs and the pore, 10 pF of membrane.
Vel el 0 {vcm+0.1}
Rs el pore 5k noisy=0
Rpore pore iin 1.6667meg noisy=0
Cpore pore iin 10p
Iin 0 iin dc 0 ac 1

* LOADS
Cext vout 0 1p

xdut iin vout vcm clk cmp b0 b1 b2 b3 b4 b5 b6 done vdd 0 segnull

* LONE FEEDBACK NETWORK AND A THERMOMETER
* Cf and Cin lie across Rf here as well. They shape its noise and its gain alike, so its
* input-referred noise stays 4kT/Rf.
Irf 0 rf_top dc 1n ac 1
xrf rf_top 0 0 tia_passives
Rthermo thermo 0 1k

* DAC REFERENCE FILTER
* Switched in below to take the reference's noise out of the gate line.
Cnbias xdut.nbias 0 1u
.control
set num_threads=1

* BAND
* Every total is taken on a 100 Hz grid from 100 Hz to 50 kHz, whose last point is the band's edge;
* a decade sweep ends at its last point below the stop, 47.9 kHz at 50 points a decade.
set band = ( lin 500 100 50k )

* CALIBRATION
* A binary search over operating points finds the largest code that sinks no more than the pore
* supplies, as the search logic would. Loop state lives in variables because each op starts a new plot.
alter Cnbias capacitance=1e-18
op
let level = v(vdd_src)
set vdd_level = "$&level"
set code = 0
foreach trial_bit 6 5 4 3 2 1 0
  let trial = $code + 2^$trial_bit
  set trial = "$&trial"
  foreach bit 0 1 2 3 4 5 6
    let level = floor($trial / 2^$bit) % 2 * $vdd_level
    alter vb$bit dc = $&level
  end
  op
  if v(vout) lt v(vcm)
    set code = $trial
  end
end
foreach bit 0 1 2 3 4 5 6
  let level = floor($code / 2^$bit) % 2 * $vdd_level
  alter vb$bit dc = $&level
end
op
set cal_plot = $curplot
let cal_vout_mv = (v(vout) - v(vcm)) * 1000
echo "cal_code = $code"
echo "cal_vout_mv = $&cal_vout_mv"

* INPUT-REFERRED NOISE
noise v(vout) Iin $band
let in_rms_pa = inoise_total * 1e12
echo "in_rms_pa = $&in_rms_pa"
set in_rms_pa = "$&in_rms_pa"
setplot previous
set current_plot = $curplot
setplot next

* NOISE DENSITY CURVE
* The spectrum is the plot before the totals, so it is written from there and the totals are
* made current again.
set wr_singlescale
set wr_vecnames
setplot previous
wrdata noise_density.dat inoise_spectrum
setplot next

* DAC REFERENCE SHARE
* The gate line is held at AC ground, and the noise that leaves with it is the reference's.
alter Cnbias capacitance=1e-6
noise v(vout) Iin $band
let without_reference_pa = inoise_total * 1e12
let reference_share_pa = sqrt(abs($in_rms_pa^2 - without_reference_pa^2))
echo "noise_without_reference_pa = $&without_reference_pa"
echo "reference_share_pa = $&reference_share_pa"
alter Cnbias capacitance=1e-18

* VCM AGAINST THE ELECTRODE
* With VCM as the input and the electrode held, the ratio of the two input-referred spectra is the
* current that 1 V/rtHz on the difference of VCM and the electrode drives into IIN. The allowance
* is the white density that fills what the total leaves under 50 pA, and under the 40 pA stretch.
alter Vcm ac = 1
noise v(vout) Vcm $band
setplot previous
let f = frequency
let gain2 = ({$current_plot}.inoise_spectrum / inoise_spectrum)^2
let points = length(f)
let bands = (gain2[1,points-1] + gain2[0,points-2]) / 2 * (f[1,points-1] - f[0,points-2])
let vcm_pa_per_nv = sqrt(mean(bands) * (points - 1)) * 1e-9 * 1e12
let left = 50^2 - $in_rms_pa^2
let left_stretch = 40^2 - $in_rms_pa^2
let vcm_allow_nv = sqrt(left) / vcm_pa_per_nv
let vcm_allow_stretch_nv = 0
if left_stretch > 0
  let vcm_allow_stretch_nv = sqrt(left_stretch) / vcm_pa_per_nv
end
echo "vcm_pa_per_nv = $&vcm_pa_per_nv"
echo "vcm_allow_nv = $&vcm_allow_nv"
echo "vcm_allow_stretch_nv = $&vcm_allow_stretch_nv"
alter Vcm ac = 0
setplot next

* FEEDBACK RESISTOR CHECK
* A lone copy of Rf must show its own 4kT/R before the figure above is trusted. Irf biases it in
* the calibration's last operating point, which gives its value.
let rf_ohm = {$cal_plot}.rf_top / 1e-9
let kelvin = @rthermo[temp] + 273.15
let rf_4ktr_pa = sqrt(4 * 1.380649e-23 * kelvin / rf_ohm * (50e3 - 100)) * 1e12
let rf_mohm = rf_ohm / 1e6
echo "rf_mohm = $&rf_mohm"
echo "rf_4ktr_pa = $&rf_4ktr_pa"
set rf_4ktr_pa = "$&rf_4ktr_pa"
noise v(rf_top) Irf $band
let rf_noise_pa = inoise_total * 1e12
let rf_noise_ratio = rf_noise_pa / $rf_4ktr_pa
echo "rf_noise_pa = $&rf_noise_pa"
echo "rf_noise_ratio = $&rf_noise_ratio"
.endc
.end
