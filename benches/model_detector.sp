vestigespur model characterisation: reference buffer, detector, pump and RC on the quiet varactor and the tracking converter

.param tper=6.6667n tedge=200p tfb=1n hlev=1 istep=0 tstep=10n

* supplies and bias
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}
Vaux vaux 0 {vdd}
Vadc vadc 0 {vdd}
Vbias vbias 0 {vdd}
Xbias vbg vref ibcp ib_dtc ib_vco ib_div2 ib_mmd ib_lane0 ib_lane1 ib_lane2 ib_lane3 ibadc vbias 0 bias
XL0 ib_dtc ib_dtc 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL1 ib_vco ib_vco 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL2 ib_div2 ib_div2 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL3 ib_mmd ib_mmd 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL4 ib_lane0 ib_lane0 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL5 ib_lane1 ib_lane1 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL6 ib_lane2 ib_lane2 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL7 ib_lane3 ib_lane3 0 0 sg13_lv_nmos w=6u l=0.5u ng=2

* reference through 50 ohm, held at vdd/2 for the operating point as in the refbuf bench
Vref src 0 pwl(0 {vdd/2} 0.5n {vdd/2} 0.6n 0 1n 0 {1n+tedge} {vdd} {1n+tper/2} {vdd} {1n+tper/2+tedge} 0 {1n+tper} 0) r=1n ac 1
Rsrc src ref_in 50
Xrefbuf ref_in ref vbuf 0 refbuf

* feedback edge through two kit inverters
Vfb fbsrc 0 pulse(0 {vdd} {tfb} {tedge} {tedge} {tper/2-tedge} {tper})
Xfb1 fbn fbsrc vaux 0 sg13g2_inv_2
Xfb2 fb fbn vaux 0 sg13g2_inv_2

Vhold hold 0 {hlev*vdd}
Xpfd ref fb hold up upb dn dnb vdd 0 pfd
.nodeset v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.rstb)={vdd}
Xcp up upb dn dnb vp ibcp vdd 0 cp
Xprop vp vdd 0 prop_rc

* current step into vp for its resistance and capacitance
Istep 0 vp pwl(0 0 {tstep} 0 {tstep+10p} {istep})

* quiet tank at the lock codes (coarse 21, fine 144), tail off
Xvco outp outn vp vosc 0 vosc 0 vosc 0 0 0 0 vosc 0 0 vosc 0 vosc 0 vco
Vosc vosc 0 {vdd}

* a kit inverter at its trip point, for the noise of one detector stage
Vnz nz_src 0 dc 0 ac 1
Cnz nz_src nz_in 1p
Rnz nz_in nz_out 1meg noisy=0
Xnz nz_out nz_in vaux 0 sg13g2_inv_1
Xnzl nz_load nz_out vaux 0 sg13g2_inv_1

* converter tracking, word 0
Xadc vp vref ref vadc 0 0 0 0 0 0 cmp ibadc vadc 0 sar_adc
Ccmp cmp 0 2f

* The converter's held nodes float at DC and stop the operating point at the fast corner.
* A 1 Tohm shunt on every node fixes it.
.option rshunt=1e12
.nodeset v(cmp)=0

.end
