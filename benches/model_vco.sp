vestigespur model characterisation: oscillator with its divider loads, codes stepped within one run

* Each run starts at cc1, fine1 and vp1 and steps to cc2, fine2 and vp2 at tstep.
.param cc1=14 cc2=14 fine1=148 fine2=148 vp1=0.6 vp2=0.6 tstep=1
.func bitv(code, weight) {vdd*(floor(code/weight) - 2*floor(code/(2*weight)))}

* supplies and bias
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vbias vbias 0 {vdd}
Xbias vbg vref ib_cp ib_dtc ibias ibdiv ibmmd ib_lane0 ib_lane1 ib_lane2 ib_lane3 ib_adc vbias 0 bias

* unused bias outputs into diode loads
XL0 ib_cp ib_cp 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL1 ib_dtc ib_dtc 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL2 ib_lane0 ib_lane0 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL3 ib_lane1 ib_lane1 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL4 ib_lane2 ib_lane2 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL5 ib_lane3 ib_lane3 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL6 ib_adc ib_adc 0 0 sg13_lv_nmos w=6u l=0.5u ng=2

* codes and vp, 30 ps edges
Vc0 c0 0 pwl(0 {bitv(cc1, 1)} {tstep} {bitv(cc1, 1)} {tstep+30p} {bitv(cc2, 1)})
Vc1 c1 0 pwl(0 {bitv(cc1, 2)} {tstep} {bitv(cc1, 2)} {tstep+30p} {bitv(cc2, 2)})
Vc2 c2 0 pwl(0 {bitv(cc1, 4)} {tstep} {bitv(cc1, 4)} {tstep+30p} {bitv(cc2, 4)})
Vc3 c3 0 pwl(0 {bitv(cc1, 8)} {tstep} {bitv(cc1, 8)} {tstep+30p} {bitv(cc2, 8)})
Vc4 c4 0 pwl(0 {bitv(cc1, 16)} {tstep} {bitv(cc1, 16)} {tstep+30p} {bitv(cc2, 16)})
Vf0 f0 0 pwl(0 {bitv(fine1, 1)} {tstep} {bitv(fine1, 1)} {tstep+30p} {bitv(fine2, 1)})
Vf1 f1 0 pwl(0 {bitv(fine1, 2)} {tstep} {bitv(fine1, 2)} {tstep+30p} {bitv(fine2, 2)})
Vf2 f2 0 pwl(0 {bitv(fine1, 4)} {tstep} {bitv(fine1, 4)} {tstep+30p} {bitv(fine2, 4)})
Vf3 f3 0 pwl(0 {bitv(fine1, 8)} {tstep} {bitv(fine1, 8)} {tstep+30p} {bitv(fine2, 8)})
Vf4 f4 0 pwl(0 {bitv(fine1, 16)} {tstep} {bitv(fine1, 16)} {tstep+30p} {bitv(fine2, 16)})
Vf5 f5 0 pwl(0 {bitv(fine1, 32)} {tstep} {bitv(fine1, 32)} {tstep+30p} {bitv(fine2, 32)})
Vf6 f6 0 pwl(0 {bitv(fine1, 64)} {tstep} {bitv(fine1, 64)} {tstep+30p} {bitv(fine2, 64)})
Vf7 f7 0 pwl(0 {bitv(fine1, 128)} {tstep} {bitv(fine1, 128)} {tstep+30p} {bitv(fine2, 128)})
Vvp vpsrc 0 pwl(0 {vp1} {tstep} {vp1} {tstep+30p} {vp2})

* proportional port through 50 ohm, the cap stands in for the loop filter
Rvp vpsrc vp 50
Cvp vp 0 0.6p

Xvco outp outn vp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 ibias vdd 0 vco

* start-up kick, 0.8 pC across the tank
Ikick outp outn pulse(0 8m 10p 10p 10p 100p 1)

* loads: divide-by-2 and the first divider cell at divide by 2
Xdiv2 outp outn i ib q qb ibdiv vload 0 div2
Xmmd outp outn 0 0 mmdout ibmmd vload 0 mmd_cml
Ci i 0 15f
Cib ib 0 15f
Cq q 0 15f
Cqb qb 0 15f
Cmmd mmdout 0 20f

.end
