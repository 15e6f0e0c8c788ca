* bias: beta multiplier, V over R reference and 50 uA mirror outputs
.subckt bias vbg vref ib_cp ib_dtc ib_vco ib_div2 ib_mmd ib_lane0 ib_lane1 ib_lane2 ib_lane3 ib_adc vdd vss

* beta multiplier
XMP1 ng pg vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XMP2 pg pg vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XMN1 ng ng vss vss sg13_lv_nmos w=20u l=1u ng=4
XMN2 pg ng rs vss sg13_lv_nmos w=20u l=1u ng=4 m=8 ; ratio 8 in weak inversion
XR1 rs vss vss rppd w=0.5u l=58u b=0 ; 30 kohm, 2.5 uA core

* start-up
XMS1 ng sx vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1
XMS2 sx pg vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=4
XMS3 sx vdd vss vss sg13_lv_nmos w=0.3u l=20u ng=1 ; about 1 uA, below the core current

* PTAT plus VGS
XMP3 vbg pg vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=2
XR2 vbg vx vss rppd w=0.5u l=66u b=0 ; PTAT drop cancels the VGS slope of XMN3
XMN3 vx vx vss vss sg13_lv_nmos w=20u l=1u ng=4

* error amplifier
XMN4 tail ng vss vss sg13_lv_nmos w=20u l=1u ng=4 m=2 ; 5 uA tail
XMN5 oa vr tail vss sg13_lv_nmos w=10u l=1u ng=2
XMN6 pb vbg tail vss sg13_lv_nmos w=10u l=1u ng=2
XMP4 oa oa vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; wide, keeps the input pair out of triode
XMP5 pb oa vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* V over R
XMP6 vr pb vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XR3 vr vss vss rppd w=1u l=62u b=0 ; 16 kohm, 25 uA at vbg
XC1 vdd pb cap_cmim w=20u l=20u ; dominant pole of the V over R loop

* outputs
XMO0 ib_cp pb vdd vdd sg13_lv_pmos w=32u l=1u ng=8 ; twice XMP6, 1 um for output resistance
XMO1 ib_dtc pb vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMO2 ib_vco pb_vco vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMO3 ib_div2 pb vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMO4 ib_mmd pb vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMO5 ib_lane0 pb vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMO6 ib_lane1 pb vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMO7 ib_lane2 pb vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMO8 ib_lane3 pb vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMO9 ib_adc pb vdd vdd sg13_lv_pmos w=32u l=1u ng=8

* ib_vco gate filter
* The oscillator tail copies ib_vco 80 times, and from 1 to 10 MHz the noise of the V over R
* loop on pb was several times that of the tail's own mirror. The filter pole is near 130 kHz,
* so ib_vco starts about 4 us after the other outputs.
XR6 pb pb_vco vss rppd w=0.5u l=960u b=0 ; 500 kohm, gate leakage moves ib_vco by under 0.1%
XC3 vdd pb_vco cap_cmim w=40u l=40u ; 2.4 pF

* mid-supply reference
XR4 vdd vref vss rppd w=0.5u l=230u b=0 ; 120 kohm each, 5 uA
XR5 vref vss vss rppd w=0.5u l=230u b=0
XC2 vref vss cap_cmim w=36u l=36u
.ends
