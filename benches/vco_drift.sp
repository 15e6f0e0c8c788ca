vestigespur vco_drift testbench: frequency at -40 and 125 C at fixed codes, in fine LSBs

* Coarse 16 and vp = vdd/2 throughout. Each run steps the fine code from 0 to 128
* to 255 as in the vco bench. The drift is read at fine 128, and the LSB comes from
* the run at the corner temperature.
.param cc=16 fine1=0 fine2=128 fine3=255 vp1={vdd/2} vp2={vdd/2} vp3={vdd/2}
.param tstep1=11.5n tstep2=14.4n
.func bitv(code, weight) {vdd*(floor(code/weight) - 2*floor(code/(2*weight)))}

* supplies and bias
* The bias block feeds the oscillator and both loads, so its own drift with
* temperature is part of the figure. Its other outputs see 1 kohm to ground in
* place of the input diodes of the blocks that are not here.
Vdd vdd 0 {vdd}
Xbias vbg vref ib_cp ib_dtc ibias ibdiv ibmmd ib_lane0 ib_lane1 ib_lane2 ib_lane3 ib_adc vdd 0 bias
Rcp ib_cp 0 1k
Rdtc ib_dtc 0 1k
Rlane0 ib_lane0 0 1k
Rlane1 ib_lane1 0 1k
Rlane2 ib_lane2 0 1k
Rlane3 ib_lane3 0 1k
Radc ib_adc 0 1k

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
Ikick outp outn pulse(0 4m 10p 10p 10p 100p 1)

* loads: divide-by-2 and the first divider cell, held at divide by 2
Xdiv2 outp outn i ib q qb ibdiv vdd 0 div2
Xmmd outp outn 0 0 mmdout ibmmd vdd 0 mmd_cml
* lane buffer inputs and the next TSPC cell, estimates
Ci i 0 15f
Cib ib 0 15f
Cq q 0 15f
Cqb qb 0 15f
Cmmd mmdout 0 20f

.control
set num_threads=1

* fine 0, 128 and 255 in GHz, at the corner temperature, -40 C and 125 C
let fnom = vector(3)*0 - 1
let fcold = vector(3)*0 - 1
let fhot = vector(3)*0 - 1

tran 4p 17.3n 0 4p
let vd = v(outp) - v(outn)
meas tran ta1 when vd=0 rise=1 from=9.0n to=11.5n
meas tran tb1 when vd=0 rise=9 from=9.0n to=11.5n
meas tran ta2 when vd=0 rise=1 from=11.9n to=14.4n
meas tran tb2 when vd=0 rise=9 from=11.9n to=14.4n
meas tran ta3 when vd=0 rise=1 from=14.8n to=17.3n
meas tran tb3 when vd=0 rise=9 from=14.8n to=17.3n
let const.fnom[0] = 8e-9/(tb1 - ta1)
let const.fnom[1] = 8e-9/(tb2 - ta2)
let const.fnom[2] = 8e-9/(tb3 - ta3)

option temp=-40
tran 4p 17.3n 0 4p
let vd = v(outp) - v(outn)
meas tran ta1 when vd=0 rise=1 from=9.0n to=11.5n
meas tran tb1 when vd=0 rise=9 from=9.0n to=11.5n
meas tran ta2 when vd=0 rise=1 from=11.9n to=14.4n
meas tran tb2 when vd=0 rise=9 from=11.9n to=14.4n
meas tran ta3 when vd=0 rise=1 from=14.8n to=17.3n
meas tran tb3 when vd=0 rise=9 from=14.8n to=17.3n
let const.fcold[0] = 8e-9/(tb1 - ta1)
let const.fcold[1] = 8e-9/(tb2 - ta2)
let const.fcold[2] = 8e-9/(tb3 - ta3)

option temp=125
tran 4p 17.3n 0 4p
let vd = v(outp) - v(outn)
meas tran ta1 when vd=0 rise=1 from=9.0n to=11.5n
meas tran tb1 when vd=0 rise=9 from=9.0n to=11.5n
meas tran ta2 when vd=0 rise=1 from=11.9n to=14.4n
meas tran tb2 when vd=0 rise=9 from=11.9n to=14.4n
meas tran ta3 when vd=0 rise=1 from=14.8n to=17.3n
meas tran tb3 when vd=0 rise=9 from=14.8n to=17.3n
let const.fhot[0] = 8e-9/(tb1 - ta1)
let const.fhot[1] = 8e-9/(tb2 - ta2)
let const.fhot[2] = 8e-9/(tb3 - ta3)

* figures
setplot const
print fnom fcold fhot
if (vecmin(fnom) > 0) & (vecmin(fcold) > 0) & (vecmin(fhot) > 0)
  let lsb_mhz = 1e3*(fnom[0] - fnom[2])/255
  let drift_mhz = 1e3*(fcold[1] - fhot[1])
  let drift_fine_lsb = abs(drift_mhz)/lsb_mhz
  echo "drift_mhz = $&drift_mhz"
  echo "drift_fine_lsb = $&drift_fine_lsb"
else
  echo "vco_drift bench: a frequency measurement failed, no figures printed"
end
.endc

.end
