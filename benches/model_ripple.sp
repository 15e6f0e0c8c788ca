vestigespur model characterisation: running tank on vp with the RC, the idle pump and the tracking converter

.param tper=6.6667n

Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vadc vadc 0 {vdd}
Vbias vbias 0 {vdd}
Xbias vbg vref ibcp ib_dtc ibvco ibdiv ibmmd ib_lane0 ib_lane1 ib_lane2 ib_lane3 ibadc vbias 0 bias
XL0 ib_dtc ib_dtc 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL1 ib_lane0 ib_lane0 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL2 ib_lane1 ib_lane1 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL3 ib_lane2 ib_lane2 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL4 ib_lane3 ib_lane3 0 0 sg13_lv_nmos w=6u l=0.5u ng=2

* oscillator at the lock codes (coarse 21, fine 144), vp on its RC
Xvco outp outn vp vdd 0 vdd 0 vdd 0 0 0 0 vdd 0 0 vdd ibvco vdd 0 vco
Ikick outp outn pulse(0 8m 10p 10p 10p 100p 1)
Xdiv2 outp outn i ib q qb ibdiv vload 0 div2
Xmmd outp outn 0 0 mmdout ibmmd vload 0 mmd_cml
Ci i 0 15f
Cib ib 0 15f
Cq q 0 15f
Cqb qb 0 15f
Cmmd mmdout 0 20f

* pump idle, its switches off
Xcp 0 vdd 0 vdd vp ibcp vdd 0 cp
Xprop vp vdd 0 prop_rc

* converter tracking from the first delayed reference edge
Vref refsrc 0 pulse(0 {vdd} 0.2n 200p 200p {tper/2-200p} {tper})
Rref refsrc ref 50
Xadc vp vref ref vadc 0 0 0 0 0 0 cmp ibadc vadc 0 sar_adc
Ccmp cmp 0 2f

* The converter's held nodes float at DC and stop the operating point at the fast corner.
* A 1 Tohm shunt on every node fixes it.
.option rshunt=1e12
.nodeset v(cmp)=0

.end
