vestigespur model characterisation: DTC driven by a divider cell and loaded by the detector

.param code=0
.func bitv(code, weight) {vdd*(floor(code/weight) - 2*floor(code/(2*weight)))}

Vdd vdd 0 {vdd}
Vdtc vdd_dtc 0 {vdd}
Vbias vdd_bias 0 {vdd}
Xbias vbg vref ib_cp ibias ib_vco ib_div2 ib_mmd ib_lane0 ib_lane1 ib_lane2 ib_lane3 ib_adc vdd_bias 0 bias

* last divider cell at divide by 2, clocked at 1 GHz through 50 ohm
Vclk clk_src 0 pulse(0 {vdd} 100p 60p 60p 440p 1n)
Rclk clk_src clk 50
Xdiv clk 0 0 modout div vdd 0 mmd_tspc

* code
Vd0 d0 0 {bitv(code, 1)}
Vd1 d1 0 {bitv(code, 2)}
Vd2 d2 0 {bitv(code, 4)}
Vd3 d3 0 {bitv(code, 8)}
Vd4 d4 0 {bitv(code, 16)}
Vd5 d5 0 {bitv(code, 32)}
Vd6 d6 0 {bitv(code, 64)}
Vd7 d7 0 {bitv(code, 128)}

Xdtc div fb d0 d1 d2 d3 d4 d5 d6 d7 ibias vdd_dtc 0 dtc

* the detector, held cleared, with its wire (estimate)
Cwire fb 0 10f
Xpfd 0 fb vdd up upb dn dnb vdd 0 pfd
.nodeset v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.rstb)=0

* The divider cell leaves nodes floating while its clock is low, which stops the operating
* point at the slow corner. A 1 Tohm shunt on every node fixes it and moves no delay.
.option rshunt=1e12
.nodeset v(fb)=0 v(xdiv.qb)={vdd} v(xdiv.qa)=0

.end
