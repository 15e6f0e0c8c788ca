vestigespur quad_fmax testbench: highest input frequency that the quadgen divider still divides

.include circuits/quadgen.sp

* input
* The tank phase (in input cycles) is a PWL node, so the frequency is piecewise constant and
* the phase is exact at every edge. The first segment holds 4.46 GHz for 45 input cycles, then
* four steps of 52 input cycles each take the divider from 4.8 to 8 GHz. The 10 ns of the first
* segment, like the wait of the quad bench, let the lane self-bias (3 ns) settle before the steps.
.param swing=0.3 rtank=50 fin=4.46e9 nsettle=45 nstep=52
.param f1=4.8e9 f2=6.0e9 f3=7.0e9 f4=8.0e9
.param t1={nsettle/fin} t2={t1+nstep/f1} t3={t2+nstep/f2} t4={t3+nstep/f3} t5={t4+nstep/f4}
.csparam t1=t1 t2=t2 t3=t3 t4=t4 t5=t5 f1=f1 f2=f2 f3=f3 f4=f4
Vphase phase 0 pwl(0 0 {t1} {nsettle} {t2} {nsettle+nstep} {t3} {nsettle+2*nstep}
+ {t4} {nsettle+3*nstep} {t5} {nsettle+4*nstep})

* tank stand-in
* Two sines about vdd through 50 ohm, at the smallest swing. They start at the zero crossing
* so that the operating point leaves the coupling caps charged correctly.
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

* divider output
Bdi di 0 V=v(xq.i)-v(xq.ib)

.control
set num_threads=1
set noaskquit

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

tran 1p $&t5 0 2p

* frequency steps
* Each step settles for 4 output cycles, then the phase of the divider output must advance
* by exactly 40 input cycles over the next 20 output cycles. A divider that slips one count
* in ten is 2 cycles off.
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
  let pa = 0
  let pb = 0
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
echo "divides to $&fpass Hz at 0.3 V"

* A divider that fails the first step prints no fmax_ghz, so its row fails as unmeasured.
if fpass gt 0
  let fmax_ghz = fpass / 1e9
  echo "fmax_ghz = $&fmax_ghz"
end
.endc

.end
