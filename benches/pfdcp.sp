vestigespur pfdcp testbench: refbuf, pfd, cp and prop_rc on the oscillator's varactor, in lock

.param tper=6.6667n tedge=200p tfb=1n terr=0 hlev=0 ikv=0 iosc=0 kick=0 ksamp=3

* supplies
* pfd, cp and prop_rc share vdd, so ivdd is the pump and detector with their 50 uA
* bias input. The buffer, the oscillator and the stimulus have supplies of their own.
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}
Vosc vosc 0 {vdd}
Vaux vaux 0 {vdd}

* reference through 50 ohm, 0 to vdd with 200 ps edges
* The source sits at vdd/2 for the operating point, which leaves the buffer's
* coupling cap charged as in steady state.
Vref src 0 pwl(0 {vdd/2} 0.5n {vdd/2} 0.6n 0 1n 0 {1n+tedge} {vdd} {1n+tper/2} {vdd} {1n+tper/2+tedge} 0 {1n+tper} 0) r=1n
Rsrc src ref_in 50
Xrefbuf ref_in ref vbuf 0 refbuf

* ref wire to the converter (estimate)
Cadcw ref 0 10f

* feedback edge through a kit buffer, terr late against ref at the detector
Vfb fbsrc 0 pulse(0 {vdd} {tfb+terr} {tedge} {tedge} {tper/2-tedge} {tper})
Xfbbuf fb fbsrc vaux 0 sg13g2_buf_2

* detector, pump and proportional RC
Vhold hold 0 {hlev*vdd}
Ibias vdd ibias 50u
Xpfd ref fb hold up upb dn dnb vdd 0 pfd
* Start the detector cleared. Without a guess the operating point of its latches
* fails to converge at the slow corner at -40 C.
.nodeset v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.rstb)={vdd}
Xcp up upb dn dnb vp ibias vdd 0 cp
Xprop vp vdd 0 prop_rc

* converter on vp, on a supply of its own
* sample is high for the cycle before reference edge ksamp (edges counted from 0),
* so the switch opens 2 ns after that edge. vref is the bias block's vdd/2 tap.
Vvref vref_src 0 {vdd/2}
Rvref vref_src vref 60k
Cvref vref 0 1.9p
Iadc vaux ibadc 50u
Vsample sample_n 0 pulse({vdd} 0 {1.55n+(ksamp-1)*tper} 50p 50p {tper-50p} 1)
XIsample sample sample_n vaux 0 sg13g2_inv_1
Xadc vp vref ref sample 0 0 0 0 0 0 cmp ibadc vaux 0 sar_adc
Ccmp cmp 0 2f

* offset current for the Kvp runs, 6.7 uA gives 50 mV on 7.5 kohm
Ikv 0 vp {ikv}

* oscillator at coarse code 16 and fine code 128, loaded by div2 and mmd_cml
* iosc = 0 leaves the tank quiet. The varactor then loads vp with its small-signal
* capacitance and the runs take a tenth of the time.
Iosc vosc ibosc {iosc}
Xvco outp outn vp 0 0 0 0 vosc 0 0 0 0 0 0 0 vosc ibosc vosc 0 vco
Ikick outp outn pulse(0 {kick} 10p 10p 10p 100p 1)
Idiv vosc ibdiv {iosc}
Immd vosc ibmmd {iosc}
Xdiv2 outp outn i ib q qb ibdiv vosc 0 div2
Xmmd outp outn 0 0 mmdout ibmmd vosc 0 mmd_cml
Ci i 0 15f
Cib ib 0 15f
Cq q 0 15f
Cqb qb 0 15f
Cmmd mmdout 0 20f

* pump mismatch: one copy with only up on, one with only down on, vp forced
Vmis vpm 0 {vdd/2}
Vmu vpu vpm 0
Vmd vpm vpd 0
Ibu vaux ibu 50u
Ibd vaux ibd 50u
Xcpu vaux 0 0 vaux vpu ibu vaux 0 cp
Xcpd 0 vaux vaux 0 vpd ibd vaux 0 cp

.control
set num_threads=1
set ok = 1

* The converter's held nodes float at DC, so the dc sweep needs a shunt to find
* its operating point. 1 Tohm on 100 fF is far slower than any run here.
option rshunt=1e12

* accumulators, in the constants plot
let errs = vector(5)*25 - 50
let vsamp = vector(5)*0
let vheld = vector(5)*0
let fkv = vector(2)*0 - 1
let vkv = vector(2)*0 - 1
let k = 0

* up and down currents over vp
dc Vmis 0.3 0.9 0.025
let iup = i(vmu)
let idn = i(vmd)
let mis = 200*abs(iup - idn)/(iup + idn)
let misw = vecmax(mis)
set mismatch = "$&misw"
let icp = (iup[12] + idn[12])/2
set vicp = "$&icp"
if vecmin(iup) < 100u or vecmin(idn) < 100u
  set ok = 0
end

* line fb up with ref at the detector
tran 10p 9n
let tr = -1
let tf = -1
meas tran tr when v(ref)=0.5*vdd rise=1 td=7n
meas tran tf when v(fb)=0.5*vdd rise=1 td=7n
if tr < 0 or tf < 0
  set ok = 0
end
let tfbnew = 1n + tr - tf
alterparam tfb = $&tfbnew
reset

* timing error sweep, vp 2.0 ns after the fourth reference edge
* The quiet tank is used here. The pump state is periodic after three cycles.
* The converter holds its sample from the same edge, read 3 ns after it.
foreach e -50p -25p 0 25p 50p
  alterparam terr = $e
  reset
  tran 20p 24.5n
  let te = -1
  meas tran te when v(ref)=0.5*vdd rise=1 td=20.5n
  if te < 0
    set ok = 0
  else
    let ts = te + 2n
    let vs = -1
    meas tran vs find v(vp) at=ts
    if vs < 0
      set ok = 0
    end
    let const.vsamp[const.k] = vs
    let topen = -1
    meas tran topen when v(xadc.trk)=0.5*vdd fall=1 td=te
    let th = te + 3n
    let vhs = -1
    meas tran vhs find v(xadc.vs) at=th
    if topen < te + 1n or topen > th - 0.2n or vhs < 0
      set ok = 0
    end
    let const.vheld[const.k] = vhs
    if const.k = 2
      let sample_delay = topen - te
      set vdelay = "$&sample_delay"
    end
  end
  let const.k = const.k + 1
end
alterparam terr = 0
setplot const
let em = mean(errs)
let vm = mean(vsamp)
let slope = mean((errs - em)*(vsamp - vm))/mean((errs - em)^2)
set vslope = "$&slope"
let hm = mean(vheld)
let hslope = mean((errs - em)*(vheld - hm))/mean((errs - em)^2)
set vhslope = "$&hslope"

* hold with both clocks running
alterparam hlev = 1
reset
tran 20p 27.4n
let vh = -1
meas tran vh avg v(vp) from=20.67n to=27.33n
if vh < 0
  set ok = 0
end
let hoff = vh - 0.5*v(vdd)[0]
set vhold = "$&hoff"

* Kvp, hold high and vp moved 50 mV either way, running tank
* The period is taken over eight cycles after 2.8 ns, as in the oscillator bench.
alterparam iosc = 50u
alterparam kick = 8m
let const.k = 0
foreach i -6.667u 6.667u
  alterparam ikv = $i
  reset
  tran 4p 5.2n 0 4p
  let vd = v(outp) - v(outn)
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 td=2.8n
  meas tran tb when vd=0 rise=9 td=2.8n
  let vk = -1
  meas tran vk avg v(vp) from=2.8n to=5.2n
  if ta > 0 and tb > ta and vk > 0
    let const.fkv[const.k] = 8/(tb - ta)
    let const.vkv[const.k] = vk
  else
    set ok = 0
  end
  let const.k = const.k + 1
end
setplot const
let kvp = (fkv[1] - fkv[0])/(vkv[1] - vkv[0])
set vkvp = "$&kvp"

* lock, running tank, one reference cycle after two of settling
* The converter tracks from 2 ns after the second edge and opens 2 ns after the third.
alterparam hlev = 0
alterparam ikv = 0
alterparam ksamp = 2
reset
tran 5p 20n 13.333n
let pw0 = -1
let pw1 = -1
meas tran pw0 when v(xpfd.both)=0.5*vdd fall=1 td=14n
meas tran pw1 when v(xpfd.both)=0.5*vdd rise=1 td=14n
meas tran vmax max v(vp) from=13.333n to=20n
meas tran vmin min v(vp) from=13.333n to=20n
meas tran iavg avg i(vdd) from=13.333n to=20n
if pw0 < 0 or pw1 < pw0
  set ok = 0
end
let ripple = vmax - vmin
let pulse = pw1 - pw0
let idd = -iavg
set vripple = "$&ripple"
set vpulse = "$&pulse"
set vidd = "$&idd"
let tso = -1
let tosa = -1
let tosb = -1
meas tran tso when v(xadc.trk)=0.5*vdd fall=1 td=15n
let vdo = v(outp) - v(outn)
meas tran tosa when vdo=0 rise=1 td=14.5n
meas tran tosb when vdo=0 rise=9 td=14.5n
if tso < 15.5n or tosa < 0 or tosb < tosa
  set ok = 0
  let tso = 17n
  let tosa = 14.5n
  let tosb = 16.3n
end
let tosc = (tosb - tosa)/8
set vtso = "$&tso"
set vtosc = "$&tosc"
linearize v(vp) v(xadc.vs)
let wt = 2*pi*150e6*time
let ac = 2*mean(v(vp)*cos(wt))
let as = 2*mean(v(vp)*sin(wt))
let amp = sqrt(ac^2 + as^2)
set vamp = "$&amp"

* oscillator ripple on the sampling cap just before the switch opens
* Over four oscillator periods we take out the mean and slope of v(xadc.vs) and
* add the amplitudes at once and twice the oscillator frequency. Two periods
* let the slope fit eat up to 15% of the fundamental, and six reach back into
* the pump pulse at tt.
let tso = $vtso
let tosc = $vtosc
let dt = time[1] - time[0]
let i1 = floor((tso - 0.1n - time[0])/dt)
let i0 = i1 - floor(4*tosc/dt)
let tw = time[i0,i1]
let xw = v(xadc.vs)[i0,i1]
let tm = mean(tw)
let xm = mean(xw)
let bw = mean((tw - tm)*(xw - xm))/mean((tw - tm)^2)
let rw = xw - xm - bw*(tw - tm)
let c1 = 2*mean(rw*cos(2*pi*tw/tosc))
let s1 = 2*mean(rw*sin(2*pi*tw/tosc))
let c2 = 2*mean(rw*cos(4*pi*tw/tosc))
let s2 = 2*mean(rw*sin(4*pi*tw/tosc))
let samp_ripple = sqrt(c1^2 + s1^2) + sqrt(c2^2 + s2^2)
set vsripple = "$&samp_ripple"
let vpw = v(vp)[i0,i1]
let vpm = mean(vpw)
let bv = mean((tw - tm)*(vpw - vpm))/mean((tw - tm)^2)
let rv = vpw - vpm - bv*(tw - tm)
let vp2 = 2*sqrt(mean(rv*cos(4*pi*tw/tosc))^2 + mean(rv*sin(4*pi*tw/tosc))^2)
set vpripple = "$&vp2"

* results
if $ok = 1
  let kvp_mhz_per_v = $vkvp/1e6
  let beta = ($vkvp/2)*$vamp/150e6
  let ref_spur_dbc = 20*log10(beta/2)
  let ripple_mv = $vripple*1e3
  let pulse_ps = $vpulse*1e12
  let cp_mismatch_pct = $mismatch
  let slope_mv_per_ps = $vslope*1e3
  let hold_offset_mv = $vhold*1e3
  let ivdd_ma = $vidd*1e3
  let amp_mv = $vamp*1e3
  let icp_ua = $vicp*1e6
  let sample_slope_mv_per_ps = $vhslope*1e3
  let sample_ripple_mv = $vsripple*1e3
  let sample_ripple_ps = sample_ripple_mv/sample_slope_mv_per_ps
  let vp_ripple_2f_mv = $vpripple*1e3
  let sample_delay_ns = $vdelay*1e9
  echo "ref_spur_dbc = $&ref_spur_dbc"
  echo "kvp_mhz_per_v = $&kvp_mhz_per_v"
  echo "ripple_mv = $&ripple_mv"
  echo "pulse_ps = $&pulse_ps"
  echo "cp_mismatch_pct = $&cp_mismatch_pct"
  echo "slope_mv_per_ps = $&slope_mv_per_ps"
  echo "hold_offset_mv = $&hold_offset_mv"
  echo "ivdd_ma = $&ivdd_ma"
  echo "ripple_150mhz_mv = $&amp_mv"
  echo "icp_ua = $&icp_ua"
  echo "sample_delay_ns = $&sample_delay_ns"
  echo "sample_slope_mv_per_ps = $&sample_slope_mv_per_ps"
  echo "vp_ripple_2f_mv = $&vp_ripple_2f_mv"
  echo "sample_ripple_mv = $&sample_ripple_mv"
  echo "sample_ripple_ps = $&sample_ripple_ps"
else
  echo "pfdcp: a measurement failed"
end
.endc

.end
