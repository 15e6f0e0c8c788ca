vestigespur model characterisation: charge pump with its switches held and vp forced

.param upl=0 dnl=0 vforce=0.6

Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}
Xbias vbg vref ibcp ib_dtc ib_vco ib_div2 ib_mmd ib_lane0 ib_lane1 ib_lane2 ib_lane3 ib_adc vbias 0 bias
XL0 ib_dtc ib_dtc 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL1 ib_vco ib_vco 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL2 ib_div2 ib_div2 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL3 ib_mmd ib_mmd 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL4 ib_lane0 ib_lane0 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL5 ib_lane1 ib_lane1 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL6 ib_lane2 ib_lane2 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL7 ib_lane3 ib_lane3 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL8 ib_adc ib_adc 0 0 sg13_lv_nmos w=6u l=0.5u ng=2

* switch drives, as the detector gives them
Vup up 0 {upl*vdd}
Vupb upb 0 {vdd - upl*vdd}
Vdn dn 0 {dnl*vdd}
Vdnb dnb 0 {vdd - dnl*vdd}
Xcp up upb dn dnb vp ibcp vdd 0 cp

* vp forced through 10 mohm, so the noise across it is 10 mohm times the output current
Vvp vpf 0 dc {vforce} ac 1
Rsense vpf vp 0.01 noisy=0

.end
