quad: divide-by-2 and lane buffers, quadrature error, duty cycle and top input frequency

.include circuits/quadgen.sp

.param fin=4.46e9 swing=0.3 rtank=50

* tank stand-in
* A sine of the smallest expected swing per side about vdd, through 50 ohm. It starts at
* its zero crossing so that the op point leaves the coupling caps charged correctly.
Vtp tankp 0 dc {vdd} sin({vdd} {swing} {fin})
Vtn tankn 0 dc {vdd} sin({vdd} {-swing} {fin})
Rtp tankp inp {rtank}
Rtn tankn inn {rtank}

* supplies and bias currents
Vdd vdd 0 {vdd}
Vbias vddb 0 {vdd}
Idiv vddb ibd 50u
Ilane0 vddb ibl0 50u
Ilane1 vddb ibl1 50u
Ilane2 vddb ibl2 50u
Ilane3 vddb ibl3 50u

* A perfectly matched divider sits at its metastable point, so a short pulse across the
* master outputs tips it. A pulse leaves the lane coupling caps charged to the balanced
* level, where an initial condition would leave them offset for several nanoseconds.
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

* top input frequency
* Each step counts the crossings of both div2 outputs over the last 2 ns and expects one
* per input period, with at least 100 mV of differential swing. The first step that fails
* ends the sweep, so 7 GHz means the divider passed every step.
let fmax = 0
let fstep = 4.8e9
while fstep < 7.05e9
  alterparam fin = $&fstep
  reset
  tran 1p 3.5n 1.5n 2p
  let di = v(xq.i) - v(xq.ib)
  let dq = v(xq.q) - v(xq.qb)
  let npts = length(di)
  let ci = mean(abs((di[1,npts-1] gt 0) - (di[0,npts-2] gt 0))) * (npts - 1)
  let cq = mean(abs((dq[1,npts-1] gt 0) - (dq[0,npts-2] gt 0))) * (npts - 1)
  let expect = 2n * fstep
  let swing_ok = (vecmax(abs(di)) gt 0.1) * (vecmax(abs(dq)) gt 0.1)
  let count_ok = (abs(ci - expect) lt 1.5) * (abs(cq - expect) lt 1.5)
  if swing_ok * count_ok
    let fmax = fstep
  else
    break
  end
  destroy tran1
  let fstep = fstep + 0.2e9
end

* quadrature and duty cycle at the operating frequency
alterparam fin = 4.46e9
reset
tran 1p 8n 4n 2p
let vh = v(vdd)[0] / 2
let ncyc = 8
let failed = 0

* output period from ck0
let ta = -1
let tb = -1
meas tran ta when v(s0)=$&vh rise=1
meas tran tb when v(s0)=$&vh rise=9
if (ta lt 0) | (tb lt 0)
  let failed = 1
end
let tout = (tb - ta) / ncyc

* mean phase and duty of each lane against ck0
let phase = vector(4)
let duty = vector(4)
let lane = 0
while lane < 4
  let psum = 0
  let dsum = 0
  let k = 1
  while k <= ncyc
    let t0 = -1
    let tr = -1
    let tf = -1
    meas tran t0 when v(s0)=$&vh rise=$&k
    meas tran tr when v(s$&lane)=$&vh rise=$&k
    meas tran tf when v(s$&lane)=$&vh fall=$&k
    if (t0 lt 0) | (tr lt 0) | (tf lt 0)
      let failed = 1
    end
    let x = (tr - t0) / tout
    let psum = psum + x - floor(x)
    let y = (tf - tr) / tout
    let dsum = dsum + y - floor(y)
    let k = k + 1
  end
  let phase[lane] = 360 * psum / ncyc
  let duty[lane] = 100 * dsum / ncyc
  let lane = lane + 1
end

* deviation from ideal quadrature, common delay removed
let ideal = vector(4) * 90
let offset = mean(phase - ideal)
let error_deg = vecmax(abs(phase - ideal - offset))
let duty_err_pct = vecmax(abs(duty - 50))

meas tran iavg avg i(vdd)
let ivdd_ma = -1000 * iavg

if failed
  echo "quad: an edge measure failed, no figures"
else
  echo "phase_deg $&phase"
  echo "duty_pct $&duty"
  echo "error_deg = $&error_deg"
  echo "duty_err_pct = $&duty_err_pct"
end
let fmax_ghz = fmax / 1e9
if fmax_ghz gt 0
  echo "fmax_ghz = $&fmax_ghz"
end
echo "ivdd_ma = $&ivdd_ma"
.endc

.end
