vestigespur model characterisation: converter thresholds and sampling instant, comparator noise replica

* One comparison a run: the switch tracks over the first delayed reference edge, opens at
* the second and the comparator fires at the third. vp sits at vlow and moves to vhigh
* over tramp from tvp, and the DAC holds one word.
.param tper=6.6667n vlow=0.6 vhigh=0.6 tvp=1u tramp=10p word=31
.func bitv(code, weight) {vdd*(floor(code/weight) - 2*floor(code/(2*weight)))}

Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Vaux vaux 0 {vdd}
Vbias vbias 0 {vdd}
Xbias vbg vref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ibias vbias 0 bias
XL0 ib0 ib0 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL1 ib1 ib1 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL2 ib2 ib2 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL3 ib3 ib3 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL4 ib4 ib4 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL5 ib5 ib5 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL6 ib6 ib6 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL7 ib7 ib7 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL8 ib8 ib8 0 0 sg13_lv_nmos w=6u l=0.5u ng=2

* reference clock, first rising edge at 1 ns
Vref_in ref_src 0 pulse(0 {vdd} 0.9n 200p 200p {tper/2-200p} {tper})
Rref ref_src ref 50

* vp through 50 ohm, so that it reaches the switch within a few ps
Vvp vp_src 0 pwl(0 {vlow} {tvp} {vlow} {tvp+tramp} {vhigh})
Rvp vp_src vp 50

* logic, each through a kit inverter
Vsample sample_n 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0 {1.5n+tper/2} 0 {1.55n+tper/2} {vdd})
XIs sample sample_n vdig 0 sg13g2_inv_1
Vd0 d0_n 0 {vdd - bitv(word, 1)}
Vd1 d1_n 0 {vdd - bitv(word, 2)}
Vd2 d2_n 0 {vdd - bitv(word, 4)}
Vd3 d3_n 0 {vdd - bitv(word, 8)}
Vd4 d4_n 0 {vdd - bitv(word, 16)}
Vd5 d5_n 0 {vdd - bitv(word, 32)}
XI0 d0 d0_n vdig 0 sg13g2_inv_1
XI1 d1 d1_n vdig 0 sg13g2_inv_1
XI2 d2 d2_n vdig 0 sg13g2_inv_1
XI3 d3 d3_n vdig 0 sg13g2_inv_1
XI4 d4 d4_n vdig 0 sg13g2_inv_1
XI5 d5 d5_n vdig 0 sg13g2_inv_1
Ccmp cmp 0 2f

Xadc vp vref ref sample d0 d1 d2 d3 d4 d5 cmp ibias vdd 0 sar_adc

* The converter's held nodes float at DC and stop the operating point. A 1 Tohm shunt on every
* node fixes it and moves a held node by well under a microvolt over one conversion.
.option rshunt=1e12
.nodeset v(cmp)=0

* comparator replica, clocked for its integration time
Vcm cm 0 {vdd/2}
Vclk clk_n 0 pulse({vdd} 0 {tper/2} 50p 50p {tper/2-50p} {tper})
XIclk clk clk_n vaux 0 sg13g2_inv_1
Xtime cm cm clk tp tn vaux 0 strongarm
XBp tpa tp vaux 0 sg13g2_inv_1
XBn tna tn vaux 0 sg13g2_inv_1

* noise replica in its integration phase, outputs held near vdd
Vnz nz_inp cm dc 0 ac 1
Xnz nz_inp cm vaux nz_p nz_n vaux 0 strongarm
Rnz_p vaux nz_p 200 noisy=0
Rnz_n vaux nz_n 200 noisy=0

.end
