vestigespur vco testbench: every coarse code at fine 0, 128 and 255, loaded by div2 and mmd_cml

* Each run holds one coarse code and steps the fine code (and vp) at tstep1 and
* tstep2, so one start-up serves three measurements.
.param cc=16 fine1=0 fine2=128 fine3=255 vp1={vdd/2} vp2={vdd/2} vp3={vdd/2} kick=4m
.param tstep1=11.5n tstep2=14.4n
.func bitv(code, weight) {vdd*(floor(code/weight) - 2*floor(code/(2*weight)))}

* supplies and bias
* The loads have their own supply, so ivdd is the oscillator with its 50 uA reference.
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Ibias vdd ibias 50u
Ibdiv vload ibdiv 50u
Ibmmd vload ibmmd 50u

* proportional port
* vp is held through 50 ohm so that the varactor charge at start-up does not pull
* it off its value within the short run. The cap stands in for the loop filter.
Vvp vpsrc 0 pwl(0 {vp1} {tstep1} {vp1} {tstep1+30p} {vp2} {tstep2} {vp2} {tstep2+30p} {vp3})
Rvp vpsrc vp 50
Cvp vp 0 0.6p

* coarse code
Vc0 c0 0 {bitv(cc, 1)}
Vc1 c1 0 {bitv(cc, 2)}
Vc2 c2 0 {bitv(cc, 4)}
Vc3 c3 0 {bitv(cc, 8)}
Vc4 c4 0 {bitv(cc, 16)}

* fine code, 30 ps edges
Vf0 f0 0 pwl(0 {bitv(fine1, 1)} {tstep1} {bitv(fine1, 1)} {tstep1+30p} {bitv(fine2, 1)} {tstep2} {bitv(fine2, 1)} {tstep2+30p} {bitv(fine3, 1)})
Vf1 f1 0 pwl(0 {bitv(fine1, 2)} {tstep1} {bitv(fine1, 2)} {tstep1+30p} {bitv(fine2, 2)} {tstep2} {bitv(fine2, 2)} {tstep2+30p} {bitv(fine3, 2)})
Vf2 f2 0 pwl(0 {bitv(fine1, 4)} {tstep1} {bitv(fine1, 4)} {tstep1+30p} {bitv(fine2, 4)} {tstep2} {bitv(fine2, 4)} {tstep2+30p} {bitv(fine3, 4)})
Vf3 f3 0 pwl(0 {bitv(fine1, 8)} {tstep1} {bitv(fine1, 8)} {tstep1+30p} {bitv(fine2, 8)} {tstep2} {bitv(fine2, 8)} {tstep2+30p} {bitv(fine3, 8)})
Vf4 f4 0 pwl(0 {bitv(fine1, 16)} {tstep1} {bitv(fine1, 16)} {tstep1+30p} {bitv(fine2, 16)} {tstep2} {bitv(fine2, 16)} {tstep2+30p} {bitv(fine3, 16)})
Vf5 f5 0 pwl(0 {bitv(fine1, 32)} {tstep1} {bitv(fine1, 32)} {tstep1+30p} {bitv(fine2, 32)} {tstep2} {bitv(fine2, 32)} {tstep2+30p} {bitv(fine3, 32)})
Vf6 f6 0 pwl(0 {bitv(fine1, 64)} {tstep1} {bitv(fine1, 64)} {tstep1+30p} {bitv(fine2, 64)} {tstep2} {bitv(fine2, 64)} {tstep2+30p} {bitv(fine3, 64)})
Vf7 f7 0 pwl(0 {bitv(fine1, 128)} {tstep1} {bitv(fine1, 128)} {tstep1+30p} {bitv(fine2, 128)} {tstep2} {bitv(fine2, 128)} {tstep2+30p} {bitv(fine3, 128)})

* oscillator
Xvco outp outn vp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 ibias vdd 0 vco

* start-up kick, 0.4 pC across the tank
Ikick outp outn pulse(0 {kick} 10p 10p 10p 100p 1)

* loads: divide-by-2 and the first divider cell, held at divide by 2
Xdiv2 outp outn i ib q qb ibdiv vload 0 div2
Xmmd outp outn 0 0 mmdout ibmmd vload 0 mmd_cml
* lane buffer inputs and the next TSPC cell, estimates
Ci i 0 15f
Cib ib 0 15f
Cq q 0 15f
Cqb qb 0 15f
Cmmd mmdout 0 20f

.control
set num_threads=1

* results, -1 until measured
* fhi, fmid and flo are the frequencies in GHz at fine 0, 128 and 255.
let fhi = vector(32)*0 - 1
let fmid = vector(32)*0 - 1
let flo = vector(32)*0 - 1
let swing = vector(96)*0 - 1
let idd = vector(32)*0
let fvp = vector(2)*0 - 1
let stress = vector(32)*0 - 1
let stress_start = vector(32)*0 - 1
let tankmax = vector(32)*0 - 1
let startup = vector(2)*0 - 1

* coarse sweep
* The amplitude loop starts from the full tail and needs about 8 ns to bring the
* swing and the frequency within 1 MHz of settled, so the first window opens at
* 9 ns and the later ones 0.4 ns after each fine step. Eight periods must fit in
* a 2.5 ns window, so below 3.45 GHz the measure fails.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam cc = $code
  reset
  tran 4p 17.3n 0 4p
  let vd = v(outp) - v(outn)
  meas tran ta1 when vd=0 rise=1 from=9.0n to=11.5n
  meas tran tb1 when vd=0 rise=9 from=9.0n to=11.5n
  meas tran ta2 when vd=0 rise=1 from=11.9n to=14.4n
  meas tran tb2 when vd=0 rise=9 from=11.9n to=14.4n
  meas tran ta3 when vd=0 rise=1 from=14.8n to=17.3n
  meas tran tb3 when vd=0 rise=9 from=14.8n to=17.3n
  meas tran max1 max vd from=9.0n to=11.5n
  meas tran min1 min vd from=9.0n to=11.5n
  meas tran max2 max vd from=11.9n to=14.4n
  meas tran min2 min vd from=11.9n to=14.4n
  meas tran max3 max vd from=14.8n to=17.3n
  meas tran min3 min vd from=14.8n to=17.3n
  meas tran iavg avg i(vdd) from=11.9n to=14.4n
  let const.fhi[$code] = 8e-9/(tb1 - ta1)
  let const.fmid[$code] = 8e-9/(tb2 - ta2)
  let const.flo[$code] = 8e-9/(tb3 - ta3)
  let const.swing[3*$code] = (max1 - min1)/2
  let const.swing[3*$code + 1] = (max2 - min2)/2
  let const.swing[3*$code + 2] = (max3 - min3)/2
  let const.idd[$code] = iavg

  * gate oxide, regulated and during start-up
  * Every thin-oxide gate on the tank against its source and drain: the pair,
  * the varactor, the sixteen fine units, the five coarse switches and the
  * AC-coupled detector. ox keeps the running largest through max(a, b) =
  * (a + b + |a - b|)/2.
  let ox = abs(v(outp) - v(outn))
  let gs = abs(v(outn) - v(xvco.tail))
  let ox = (ox + gs + abs(ox - gs))/2
  let gs = abs(v(outp) - v(xvco.tail))
  let ox = (ox + gs + abs(ox - gs))/2
  let gs = abs(v(outp) - v(vp))
  let ox = (ox + gs + abs(ox - gs))/2
  let gs = abs(v(outn) - v(vp))
  let ox = (ox + gs + abs(ox - gs))/2
  foreach bit 0 1 2 3 4 5 6 7
    let gs = abs(v(outp) - v(xvco.xfine.d$bit))
    let ox = (ox + gs + abs(ox - gs))/2
    let gs = abs(v(outn) - v(xvco.xfine.d$bit))
    let ox = (ox + gs + abs(ox - gs))/2
  end
  foreach bit 0 1 2 3 4
    let gs = abs(v(xvco.xcoarse.g$bit) - v(xvco.xcoarse.a$bit))
    let ox = (ox + gs + abs(ox - gs))/2
    let gs = abs(v(xvco.xcoarse.g$bit) - v(xvco.xcoarse.b$bit))
    let ox = (ox + gs + abs(ox - gs))/2
  end
  foreach node gp gn
    let gs = abs(v(xvco.$node) - v(xvco.sp))
    let ox = (ox + gs + abs(ox - gs))/2
    let gs = abs(v(xvco.$node) - v(xvco.md))
    let ox = (ox + gs + abs(ox - gs))/2
  end
  let tank = (v(outp) + v(outn) + abs(v(outp) - v(outn)))/2
  meas tran oxreg max ox from=9.0n to=17.3n
  meas tran oxstart max ox from=0 to=9.0n
  meas tran tankpk max tank from=9.0n to=17.3n
  let const.stress[$code] = oxreg
  let const.stress_start[$code] = oxstart
  let const.tankmax[$code] = tankpk
end

* start-up from the full tail with every coarse and fine cap on
* A 4 fC kick stands in for noise. The swing must grow from a few mV to 90% of its
* settled value, read over the last 2.5 ns of the run.
alterparam cc = 31
alterparam fine1 = 255
alterparam fine2 = 255
alterparam fine3 = 255
alterparam kick = 40u
reset
tran 4p 25n 0 4p
let vd = v(outp) - v(outn)
meas tran settled max vd from=22.5n to=25n
let threshold = 0.9*settled
meas tran tstart when vd=$&threshold rise=1
let const.startup[0] = tstart

* Kvp at the middle coarse code and fine 128, vp stepped from 0.5 to 0.7 V
alterparam cc = 16
alterparam fine1 = 128
alterparam fine2 = 128
alterparam fine3 = 128
alterparam kick = 4m
alterparam vp1 = 0.5
alterparam vp2 = 0.7
alterparam vp3 = 0.7
reset
* The run ends past the last window because a source breakpoint on the stop time
* stopped ngspice with a zero time step at the fast corner.
tran 4p 14.5n 0 4p
let vd = v(outp) - v(outn)
meas tran ta1 when vd=0 rise=1 from=9.0n to=11.5n
meas tran tb1 when vd=0 rise=9 from=9.0n to=11.5n
meas tran ta2 when vd=0 rise=1 from=11.9n to=14.4n
meas tran tb2 when vd=0 rise=9 from=11.9n to=14.4n
let const.fvp[0] = 8e-9/(tb1 - ta1)
let const.fvp[1] = 8e-9/(tb2 - ta2)

* figures
setplot const
let overlap = vector(31)
let spansteps = vector(31)
let k = 0
while k < 31
  let overlap[k] = fhi[k + 1] - flo[k]
  let spansteps[k] = (fhi[k] - flo[k])/(fmid[k] - fmid[k + 1])
  let k = k + 1
end
print fhi fmid flo stress stress_start
if (vecmin(fhi) > 0) & (vecmin(fmid) > 0) & (vecmin(flo) > 0) & (vecmin(fvp) > 0) & (vecmin(stress) > 0) & (startup[0] > 0)
  let fmin_ghz = vecmin(flo)
  let fmax_ghz = vecmax(fhi)
  let band_overlap_mhz = 1e3*vecmin(overlap)
  let fine_span_steps = vecmin(spansteps)
  let kvp_mhz_per_v = 1e3*(fvp[1] - fvp[0])/0.2
  let fine_lsb_mhz = 1e3*(fhi[16] - flo[16])/255
  let coarse_step_mhz = 1e3*(fmid[0] - fmid[31])/31
  let swing_v = vecmin(swing)
  let swing_se_v = vecmin(swing)/2
  let ivdd_ma = -1e3*idd[16]
  * vp may fall to 0.25 V during acquisition, which the varactor must also take
  let gate_stress_v = vecmax(stress)
  let varactor_floor_v = vecmax(tankmax) - 0.25
  if varactor_floor_v > gate_stress_v
    let gate_stress_v = varactor_floor_v
  end
  let gate_stress_start_v = vecmax(stress_start)
  let startup_ns = 1e9*startup[0]
  echo "fmin_ghz = $&fmin_ghz"
  echo "fmax_ghz = $&fmax_ghz"
  echo "band_overlap_mhz = $&band_overlap_mhz"
  echo "fine_span_steps = $&fine_span_steps"
  echo "kvp_mhz_per_v = $&kvp_mhz_per_v"
  echo "fine_lsb_mhz = $&fine_lsb_mhz"
  echo "coarse_step_mhz = $&coarse_step_mhz"
  echo "swing_v = $&swing_v"
  echo "swing_se_v = $&swing_se_v"
  echo "ivdd_ma = $&ivdd_ma"
  echo "gate_stress_v = $&gate_stress_v"
  echo "gate_stress_start_v = $&gate_stress_start_v"
  echo "startup_ns = $&startup_ns"
else
  echo "vco bench: a measurement failed, no figures printed"
end
.endc

.end
