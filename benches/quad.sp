vestigespur quad testbench: quadrature spacing, duty cycle and supply current over the tank swing

.include circuits/quadgen.sp

* input
* The tank phase (in input cycles) is a PWL node, so the phase is exact at every edge. The 66
* cycles at 4.46 GHz cover the 10 ns wait and the eight measured output cycles.
.param swing=0.3 rtank=50 fin=4.46e9 nfirst=66
.param t1={nfirst/fin}
.csparam t1=t1
Vphase phase 0 pwl(0 0 {t1} {nfirst})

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

.control
set num_threads=1
set noaskquit

* ends of the tank swing range, smallest first
let drives = vector(2)
let drives[0] = 0.3
let drives[1] = 0.75

let ncyc = 8
* The lane self-bias has a time constant of 3 ns, so we wait 10 ns.
let tstart = 10n
let failed = 0
let error_deg = 0
let duty_err_pct = 0
let iworst = 0

let drive_index = 0
while drive_index < 2
  let amplitude = drives[drive_index]
  alterparam swing = $&amplitude
  reset
  * A 5 ps step (45 a tank cycle) keeps every figure within 0.01 degree and 0.02% of a 1 ps step.
  * The phase is exact at every step and no jitter is measured, so a finer step only costs time.
  tran 1p $&t1 0 5p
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

  destroy all
  let drive_index = drive_index + 1
end

if failed eq 0
  echo "error_deg = $&error_deg"
  echo "duty_err_pct = $&duty_err_pct"
  let ivdd_ma = 1000 * iworst
  echo "ivdd_ma = $&ivdd_ma"
end
.endc

.end
