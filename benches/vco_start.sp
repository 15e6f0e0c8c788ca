vestigespur vco_start testbench: start-up from the arrival of the bias current, coarse 0 and fine 0, loaded by div2 and mmd_cml

* Coarse 0 and fine 0 give the tank its highest resistance, so the largest swing
* for a given tail. ibias is off in the operating point and steps on at 1 ns, and
* the tail then comes up through its own 200 kohm, 2.4 pF filter on pf.
.param cc=0 fine=0
.func bitv(code, weight) {vdd*(floor(code/weight) - 2*floor(code/(2*weight)))}

* supplies and bias
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Ibias vdd ibias pwl(0 0 1n 0 2n 50u)
Ibdiv vload ibdiv 50u
Ibmmd vload ibmmd 50u

* proportional port
Vvp vpsrc 0 {vdd/2}
Rvp vpsrc vp 50
Cvp vp 0 0.6p

* codes
Vc0 c0 0 {bitv(cc, 1)}
Vc1 c1 0 {bitv(cc, 2)}
Vc2 c2 0 {bitv(cc, 4)}
Vc3 c3 0 {bitv(cc, 8)}
Vc4 c4 0 {bitv(cc, 16)}
Vf0 f0 0 {bitv(fine, 1)}
Vf1 f1 0 {bitv(fine, 2)}
Vf2 f2 0 {bitv(fine, 4)}
Vf3 f3 0 {bitv(fine, 8)}
Vf4 f4 0 {bitv(fine, 16)}
Vf5 f5 0 {bitv(fine, 32)}
Vf6 f6 0 {bitv(fine, 64)}
Vf7 f7 0 {bitv(fine, 128)}

* oscillator
Xvco outp outn vp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 ibias vdd 0 vco

* offset across the tank
* A symmetric deck has nothing to start from. One seeded draw of 2 uA rms steps on
* across the tank at the first time point and holds to the end. A draw period
* shorter than the run would set a breakpoint at every draw, and ngspice cuts the
* step after each one. Before the start the tank also carries about 2 mV of
* kickback from the free-running divide-by-2.
Inoise outp outn dc 0 trrandom(2 2u 0 2u 0)

* loads, as in the vco bench
Xdiv2 outp outn i ib q qb ibdiv vload 0 div2
Xmmd outp outn 0 0 mmdout ibmmd vload 0 mmd_cml
Ci i 0 15f
Cib ib 0 15f
Cq q 0 15f
Cqb qb 0 15f
Cmmd mmdout 0 20f

.option klu

.control
set num_threads=1

* 8 ps steps, about 25 a cycle, since the bench reads amplitudes and a start
* time near 1 us and no frequency
tran 8p 1.6u 0 8p
let vd = v(outp) - v(outn)

* gate oxide over the whole start, every thin-oxide gate on the tank as in the vco bench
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

* peak, final swing and the time to reach 90% of it
let oxpeak = -1
let swingend = -1
let tswing = -1
meas tran oxpeak max ox
meas tran swingend max vd from=1.5975u to=1.6u
let threshold = 0.9*swingend
meas tran tswing when vd=$&threshold rise=1

* a tank that has not started by the end has no swing to time
if (oxpeak > 0) & (swingend > 0.1) & (tswing > 0)
  let startup_peak_v = oxpeak
  let startup_swing_v = swingend
  let startup_us = 1e6*(tswing - 1n)
  echo "startup_peak_v = $&startup_peak_v"
  echo "startup_swing_v = $&startup_swing_v"
  echo "startup_us = $&startup_us"
else
  echo "vco_start bench: a measurement failed, no figures printed"
end
.endc

.end
