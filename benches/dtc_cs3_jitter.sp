Constant-slope DTC, third attempt: random jitter estimated from .noise and the ramp slope

* supplies
Vdtc vdd_dtc 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vdd vdd 0 {vdd}

Xbias vbg vref ib_cp ibias ib_vco ib_div2 ib_mmd ib_lane0 ib_lane1 ib_lane2 ib_lane3 ib_adc
+ vdd_bias 0 bias

* One input edge through 50 ohm at code 255, where the ramp is slowest, for the slope. The noise runs come first,
* with the input low.
Vin in_source 0 pulse(0 {vdd} 4n 60p 60p 2n 20n)
Rin in_source in 50
* The candidate is not the library cell yet, so the deck brings its circuit and the standard cells that it uses.
.include $ROOT/circuits/dtc_cs3.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
Xdtc in fb vdd_dtc vdd_dtc vdd_dtc vdd_dtc vdd_dtc vdd_dtc vdd_dtc vdd_dtc ibias vdd_dtc 0 dtc
Cwire fb 0 10f
Xpfd pfd_q pfd_qn fb vdd vdd vdd 0 sg13g2_dfrbp_1

* Holds for the noise runs. The resistors carry no noise of their own, and go to 1 Tohm for the transient.
* The ramp is held through 1 ohm, and the second hold switches the ramp source onto it.
Rforce_ramp xdtc.ramp force_ramp 1 noisy=0
Vforce_ramp force_ramp 0 dc 0.4 ac 1
Rforce_source xdtc.reset_ramp 0 1e12 noisy=0

.nodeset v(xdtc.run)=0 v(xdtc.stop)=1.2 v(xdtc.reset_ramp)=1.2 v(xdtc.rearm_n)=1.2
+ v(xdtc.xff.net5)=0 v(xdtc.xff.net2)=1.2 v(xdtc.xff.net1)=1.2
.option rshunt=1e12

.control
set num_threads=1

* comparator near its balance point
* The ramp is held within 30 mV of the trip level, and the hold is moved by bisection until the comparator output
* sits at a quarter of the supply, still on its steep part. The output noise from 10 kHz to 100 GHz over the
* low-frequency gain is the input noise, with the trip level and the bias block included.
op
let vsup = v(vdd)
let quarter = vsup/4
let trip = v(xdtc.trip)
set quarter_text = "$&quarter"
set trip_text = "$&trip"
destroy $curplot
setplot const
let quarter = $quarter_text
let low = $trip_text - 0.03
let high = $trip_text + 0.03
let bisection = 0
while bisection < 12
  let middle = (low + high)/2
  alter vforce_ramp dc = $&middle
  op
  let output = v(xdtc.compare)
  set output_text = "$&output"
  destroy $curplot
  setplot const
  if $output_text > quarter
    let high = middle
  else
    let low = middle
  end
  let bisection = bisection + 1
end
let balance = (low + high)/2
alter vforce_ramp dc = $&balance
noise v(xdtc.compare) vforce_ramp dec 10 10k 100G 1
let gain_low = noise1.onoise_spectrum[0]/noise1.inoise_spectrum[0]
let comparator_rms = noise2.onoise_total/gain_low
set comparator_text = "$&comparator_rms"
setplot const
let comparator_mv = $comparator_text*1e3

* ramp source
* With the source switched onto the held ramp, its current noise shows across the 1 ohm hold. The white part is
* read at 1 GHz.
alter rforce_source = 1
noise v(xdtc.ramp) vforce_ramp dec 10 10k 100G 1
setplot const
let source_density = noise3.onoise_spectrum[50]^2
op
let ramp_current = abs(i(vforce_ramp))
set current_text = "$&ramp_current"
destroy $curplot
setplot const
let current = $current_text

* slope at the trip level
alter rforce_ramp = 1e12
alter rforce_source = 1e12
tran 4p 7n
let tcross = -1
meas tran tcross when v(xdtc.ramp)=v(xdtc.trip) td=4n rise=1
let tlow = tcross - 20p
let thigh = tcross + 20p
let vlow = -1
let vhigh = -1
meas tran vlow find v(xdtc.ramp) at=$&tlow
meas tran vhigh find v(xdtc.ramp) at=$&thigh
let slope = (vhigh - vlow)/40p
let full_ramp = v(xdtc.trip)[0]/slope
set slope_text = "$&slope"
set full_text = "$&full_ramp"
set cross_text = "$&tcross"
setplot const
let slope_mv_ps = $slope_text*1e-9
let full_ramp = $full_text

* jitter
* The source's white noise integrated over a ramp from vss to the trip level, longer than any code's, gives the
* charge error at the trip. The reset leaves
* kT/C on the ramp load, which is the ramp current over the slope, taken at 300 K because it is well below the
* other terms. Flicker noise of the source acts over one ramp as a gain error and is left out.
let comparator_ps = comparator_mv/slope_mv_ps
let source_ps = sqrt(source_density*full_ramp/2)/current*1e12
let ramp_load = current/(slope_mv_ps*1e9)
let sampling_ps = sqrt(2*1.38e-23*300/ramp_load)*1e3/slope_mv_ps
let jitter_ps = sqrt(comparator_ps^2 + source_ps^2 + sampling_ps^2)

if $cross_text > 0 & slope_mv_ps > 0 & comparator_mv > 0 & source_density > 0 & current > 1e-4
  print comparator_mv slope_mv_ps comparator_ps source_ps sampling_ps jitter_ps
else
  echo "dtc_jitter bench: a noise run or the slope did not measure, no figures"
end
.endc

.end
