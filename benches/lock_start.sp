lock start state: operating point of the slow-settling blocks, with the lock bench's instance names
.param tref=0
vdd vdd 0 {vdd}

xbias vbg vref ib_cp ib_dtc ib_vco ib_div2 ib_mmd ib_lane0 ib_lane1 ib_lane2 ib_lane3 ib_adc vdd 0 bias
* the other bias outputs end in stand-in diodes, so that the bias block has its operating point;
* their own voltages are not taken (model/lockrun.py, start_state)
xload0 ib_vco ib_vco 0 0 sg13_lv_nmos w=1u l=0.25u
xload1 ib_div2 ib_div2 0 0 sg13_lv_nmos w=1u l=0.25u
xload2 ib_mmd ib_mmd 0 0 sg13_lv_nmos w=1u l=0.25u
xload3 ib_lane0 ib_lane0 0 0 sg13_lv_nmos w=1u l=0.25u
xload4 ib_lane1 ib_lane1 0 0 sg13_lv_nmos w=1u l=0.25u
xload5 ib_lane2 ib_lane2 0 0 sg13_lv_nmos w=1u l=0.25u
xload6 ib_lane3 ib_lane3 0 0 sg13_lv_nmos w=1u l=0.25u

* reference at vdd/2, the mean of the square wave
vrefsrc refsrc 0 {vdd / 2}
rrefsrc refsrc ref_in 50
xrefbuf ref_in ref_op vdd 0 refbuf

* pump idle, detector held
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xcp up upb dn dnb vp ib_cp vdd 0 cp
xprop vp vdd 0 prop_rc

* DTC and converter at rest
vin div 0 0
vcode code 0 0
xdtc div fb code code code code code code code code ib_dtc vdd 0 dtc
vclk ref 0 0
vsample sample 0 0
xadc vp vref ref sample code code code code code code cmp ib_adc vdd 0 sar_adc

* the converter's held nodes float with the switch open
.option rshunt=1e12
.end
