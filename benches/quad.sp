vestigespur quad testbench: quadrature spacing, duty cycle and top input frequency over the tank swing

.include circuits/quadgen.sp

* input plan
* The tank phase (in input cycles) is a PWL node, so the frequency is piecewise constant and
* the phase is exact at every edge. The first segment holds 4.46 GHz for the quadrature
* measurement, then four steps of 52 input cycles each take the divider from 4.8 to 8 GHz.
.param swing=0.3 rtank=50 fin=4.46e9 nfirst=66 nstep=52
.param f1=4.8e9 f2=6.0e9 f3=7.0e9 f4=8.0e9
.param t1={nfirst/fin} t2={t1+nstep/f1} t3={t2+nstep/f2} t4={t3+nstep/f3} t5={t4+nstep/f4}
.csparam t1=t1 t2=t2 t3=t3 t4=t4 t5=t5 f1=f1 f2=f2 f3=f3 f4=f4
Vphase phase 0 pwl(0 0 {t1} {nfirst} {t2} {nfirst+nstep} {t3} {nfirst+2*nstep}
+ {t4} {nfirst+3*nstep} {t5} {nfirst+4*nstep})

* tank stand-in
* Two sines about vdd through 50 ohm. They start at the zero crossing so that the operating
* point leaves the coupling caps charged correctly.
Btp tankp 0 V={vdd} + {swing}*sin(2*pi*v(phase))
Btn tankn 0 V={vdd} - {swing}*sin(2*pi*v(phase))
Rtp tankp inp {rtank}
Rtn tankn inn {rtank}

* supplies and bias
Vdd vdd 0 {vdd}
Vbias vddb 0 {vdd}
Idiv vddb ibd 50u
Ilane0 vddb ibl0 50u
Ilane1 vddb ibl1 50u
Ilane2 vddb ibl2 50u
Ilane3 vddb ibl3 50u

* A perfectly matched divider sits at its metastable point, so a short pulse across the
* master outputs tips it.
Ikick xq.ib xq.i pwl(0 0 10p 50u 30p 50u 40p 0)

Xq inp inn ck0 ck90 ck180 ck270 ibd ibl0 ibl1 ibl2 ibl3 vdd 0 quadgen

* lane routes and samplers
Rr0 ck0 s0 50
Rr1 ck90 s1 50
Rr2 ck180 s2 50
Rr3 ck270 s3 50
Cs0 s0 0 150f
Cs1 s1 0 150f
Cs2 s2 0 150f
Cs3 s3 0 150f

* divider output, for the frequency steps
Bdi di 0 V=v(xq.i)-v(xq.ib)

.control
set num_threads=1
set noaskquit

* ends of the tank swing range, smallest first
let drives = vector(2)
let drives[0] = 0.3
let drives[1] = 0.75
let fsteps = vector(4)
let fsteps[0] = f1
let fsteps[1] = f2
let fsteps[2] = f3
let fsteps[3] = f4
let tsteps = vector(5)
let tsteps[0] = t1
let tsteps[1] = t2
let tsteps[2] = t3
let tsteps[3] = t4
let tsteps[4] = t5

let ncyc = 8
* The lane self-bias has a time constant of 3 ns, so we wait 10 ns.
let tstart = 10n
let failed = 0
let error_deg = 0
let duty_err_pct = 0
let fmax = 1e12
let iworst = 0

let drive_index = 0
while drive_index < 2
  let amplitude = drives[drive_index]
  alterparam swing = $&amplitude
  * The frequency steps run at the smaller swing only, to save time.
  let tstop = t1
  if drive_index eq 0
    let tstop = t5
  end
  reset
  tran 1p $&tstop 0 2p
  let vh = v(vdd)[0] / 2

  * spacing of adjacent rising edges
  * Each cycle starts at a ck0 edge and takes the next rising edge of ck90, ck180, ck270 and
  * ck0 in turn, so the four spacings add up to exactly one output period.
  let spacing = vector(4) * 0
  let duty = vector(4) * 0
  let k = 1
  while k <= ncyc
    let edge = vector(5) * 0 - 1
    let tedge = -1
    meas tran tedge when v(s0)=$&vh rise=$&k from=$&tstart
    let edge[0] = tedge
    let lane = 1
    while lane <= 4
      let tfrom = edge[lane-1]
      let sampler = lane % 4
      let tedge = -1
      if tfrom gt 0
        meas tran tedge when v(s$&sampler)=$&vh rise=1 from=$&tfrom
      end
      let edge[lane] = tedge
      let lane = lane + 1
    end
    let knext = k + 1
    let tnext = -1
    meas tran tnext when v(s0)=$&vh rise=$&knext from=$&tstart
    let period = tnext - edge[0]
    * Lanes out of order would wrap past the next ck0 edge and still add up to 360 degrees.
    if (vecmin(edge) lt 0) | (tnext lt 0) | (tnext gt t1) | (abs(edge[4] - tnext) gt 1p)
      let failed = 1
      break
    end
    let spacing = spacing + 360 * (edge[1,4] - edge[0,3]) / period
    let lane = 0
    while lane < 4
      let tfrom = edge[lane]
      let tfall = -1
      meas tran tfall when v(s$&lane)=$&vh fall=1 from=$&tfrom
      if tfall lt 0
        let failed = 1
      end
      let duty[lane] = duty[lane] + 100 * (tfall - tfrom) / period
      let lane = lane + 1
    end
    let k = k + 1
  end
  if failed
    echo "quad: an edge measure failed at $&amplitude V a side, no figures"
    break
  end
  let spacing = spacing / ncyc
  let duty = duty / ncyc
  * A lane that fires out of order gives a spacing near 360 rather than a small error.
  let error_here = vecmax(abs(spacing - 90))
  let duty_here = vecmax(abs(duty - 50))
  echo "spacing_deg at $&amplitude V: $&spacing"
  echo "duty_pct at $&amplitude V: $&duty"
  if error_here gt error_deg
    let error_deg = error_here
  end
  if duty_here gt duty_err_pct
    let duty_err_pct = duty_here
  end
  meas tran iavg avg i(vdd) from=$&tstart to=t1
  if -iavg gt iworst
    let iworst = -iavg
  end

  * frequency steps
  * Each step settles for 4 output cycles, then the phase of the divider output must advance
  * by exactly 40 input cycles over the next 20 output cycles. A divider that slips one count
  * in ten is 2 cycles off.
  if drive_index eq 0
    let fpass = 0
    let step = 0
    while step < 4
      let fstep = fsteps[step]
      let tfrom = tsteps[step] + 8 / fstep
      let ta = -1
      let tb = -1
      meas tran ta when v(di)=0 rise=1 from=$&tfrom
      meas tran tb when v(di)=0 rise=21 from=$&tfrom
      if (ta lt 0) | (tb lt 0)
        break
      end
      if tb gt tsteps[step+1]
        break
      end
      let swing_pp = 0
      meas tran pa find v(phase) at=$&ta
      meas tran pb find v(phase) at=$&tb
      meas tran swing_pp pp v(di) from=$&ta to=$&tb
      if (abs(pb - pa - 40) gt 0.5) | (swing_pp lt 0.2)
        break
      end
      let fpass = fstep
      let step = step + 1
    end
    echo "divides to $&fpass Hz at $&amplitude V"
    let fmax = fpass
  end

  destroy all
  let drive_index = drive_index + 1
end

if failed eq 0
  echo "error_deg = $&error_deg"
  echo "duty_err_pct = $&duty_err_pct"
  let ivdd_ma = 1000 * iworst
  echo "ivdd_ma = $&ivdd_ma"
end
* A divider that fails the first step prints no fmax_ghz, so its row fails as unmeasured.
if (fmax gt 0) & (fmax lt 1e12)
  let fmax_ghz = fmax / 1e9
  echo "fmax_ghz = $&fmax_ghz"
end
.endc

.end
