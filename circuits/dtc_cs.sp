* Constant-slope DTC: the code pulls bottom plates of a DAC from a buffered tap to vss, then a fixed current meets a fixed trip level
.subckt dtc_cs in out d0 d1 d2 d3 d4 d5 d6 d7 ibias vdd vss

* bias input and PMOS reference
XMB1 ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=2
XMB2 pref ibias vss vss sg13_lv_nmos w=4u l=1u ng=2
XMB3 pref pref vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2
XRB pref pbias vss rppd w=0.5u l=10u b=0
XCB pbias vdd cap_cmim w=40u l=40u ; the ramp source runs all the time, so this only filters noise

* tap level, I times R plus one follower VGS
XMG tap_gate pbias vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2 ; 50 uA
XMGR tap_gate tap_gate tap_replica vss sg13_lv_nmos w=2u l=0.13u ; same density and source level as the followers
XRG tap_replica vss vss rppd w=1u l=55u b=0 ; about 10 kohm, tap near 0.5 V
XCG tap_gate vss cap_cmim w=30u l=30u

* tap follower
* It refills the DAC, the ramp and the local tap between edges, and its gm sets how much of one cycle is left at
* the next edge.
XMF tap tap_gate vdd vss sg13_lv_nmos w=2u l=0.13u m=12 ; 600 uA near weak inversion, for the most gm
XMFS tap sink_gate vss vss sg13_lv_nmos w=4u l=1u ng=2 m=12
* The tap swings by tens of millivolts at the park, and through the sink's drain overlap it would move ibias,
* which recovers over nanoseconds. The sink therefore takes its gate through a filter.
XRS ibias sink_gate vss rppd w=0.5u l=40u b=0 ; about 20 kohm
XCS sink_gate vss cap_cmim w=50u l=50u
CW8 tap vss 20f

* trip level, a small copy of the same follower
XMT trip tap_gate vdd vss sg13_lv_nmos w=3.1u l=0.13u ; 50 uA at two thirds of the density, so the trip level is about 15 mV above the tap
XMTS trip ibias vss vss sg13_lv_nmos w=4u l=1u ng=2
XCT trip vss cap_cmim w=50u l=50u ; 3.7 pF against the comparator's kick

* local tap
* The refresh and park switches open at the edge, one delay cell before any bottom plate moves. During the ramp the local tap is
* a bare capacitor, and the charge that the ramp borrows from it through the bits at 0 is back when the ramp
* reaches the trip level, which is the tap level.
XMRF tap tap_refresh tap_local vss sg13_lv_nmos w=32u l=0.13u ng=8
XCL tap_local vss cap_cmim w=44u l=44u ; 2.9 pF
XMP ramp clear tap vss sg13_lv_nmos w=8u l=0.13u ng=2 ; parks the ramp on the follower between edges

* ramp source
XMR ramp_source pbias vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2 m=9 ; 450 uA
XMC ramp_cascode pcas ramp_source vdd sg13_lv_pmos w=40u l=0.13u ng=8
* The source is steered to a dump between ramps, so pbias sees no kick at the start of a ramp.
XMS ramp charge_n ramp_cascode vdd sg13_lv_pmos w=20u l=0.13u ng=8
XMD dump charge ramp_cascode vdd sg13_lv_pmos w=20u l=0.13u ng=8
XMDD dump dump vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* cascode bias
XMPC cascode_top cascode_top vdd vdd sg13_lv_pmos w=1u l=0.5u ; a fifth of the reference, at a fifth of its current
XRC cascode_top pcas vss rppd w=0.5u l=67u b=0 ; 35 kohm
XNC pcas ibias vss vss sg13_lv_nmos w=0.8u l=1u ; 10 uA
XCC pcas vdd cap_cmim w=20u l=20u

* start offset
* A fixed cap whose plate falls from vdd to vss at every edge starts code 0 about 0.15 V below the trip level.
XCK ramp kick cap_cmim w=6u l=6u
XK1 kick run_bits vdd vss sg13g2_inv_2

* DAC
* Units of 0.88 um square, about 1.3 fF. A bit at 1 pulls its bottom plate from the tap to vss at the edge, so the
* higher the code the lower the ramp starts.
XC0 ramp bottom0 cap_cmim w=0.88u l=0.88u m=1
XC1 ramp bottom1 cap_cmim w=0.88u l=0.88u m=2
XC2 ramp bottom2 cap_cmim w=0.88u l=0.88u m=4
XC3 ramp bottom3 cap_cmim w=0.88u l=0.88u m=8
XC4 ramp bottom4 cap_cmim w=0.88u l=0.88u m=16
XC5 ramp bottom5 cap_cmim w=0.88u l=0.88u m=32
XC6 ramp bottom6 cap_cmim w=0.88u l=0.88u m=64
XC7 ramp bottom7 cap_cmim w=0.88u l=0.88u m=128

* bottom-plate switches, scaled with the bit
XH0 bottom0 high0 tap_local vss sg13_lv_nmos w=0.3u l=0.13u m=1
XH1 bottom1 high1 tap_local vss sg13_lv_nmos w=0.3u l=0.13u m=2
XH2 bottom2 high2 tap_local vss sg13_lv_nmos w=0.3u l=0.13u m=4
XH3 bottom3 high3 tap_local vss sg13_lv_nmos w=0.3u l=0.13u m=8
XH4 bottom4 high4 tap_local vss sg13_lv_nmos w=0.3u l=0.13u m=16
XH5 bottom5 high5 tap_local vss sg13_lv_nmos w=0.3u l=0.13u m=32
XH6 bottom6 high6 tap_local vss sg13_lv_nmos w=0.3u l=0.13u m=64
XH7 bottom7 high7 tap_local vss sg13_lv_nmos w=0.3u l=0.13u m=128
XL0 bottom0 low0 vss vss sg13_lv_nmos w=0.3u l=0.13u m=1
XL1 bottom1 low1 vss vss sg13_lv_nmos w=0.3u l=0.13u m=2
XL2 bottom2 low2 vss vss sg13_lv_nmos w=0.3u l=0.13u m=4
XL3 bottom3 low3 vss vss sg13_lv_nmos w=0.3u l=0.13u m=8
XL4 bottom4 low4 vss vss sg13_lv_nmos w=0.3u l=0.13u m=16
XL5 bottom5 low5 vss vss sg13_lv_nmos w=0.3u l=0.13u m=32
XL6 bottom6 low6 vss vss sg13_lv_nmos w=0.3u l=0.13u m=64
XL7 bottom7 low7 vss vss sg13_lv_nmos w=0.3u l=0.13u m=128
* Half-size dummies on the local tap take back the channel charge that a tap switch leaves there when it opens.
XHD0 tap_local low0 tap_local vss sg13_lv_nmos w=0.15u l=0.13u m=1
XHD1 tap_local low1 tap_local vss sg13_lv_nmos w=0.15u l=0.13u m=2
XHD2 tap_local low2 tap_local vss sg13_lv_nmos w=0.15u l=0.13u m=4
XHD3 tap_local low3 tap_local vss sg13_lv_nmos w=0.15u l=0.13u m=8
XHD4 tap_local low4 tap_local vss sg13_lv_nmos w=0.15u l=0.13u m=16
XHD5 tap_local low5 tap_local vss sg13_lv_nmos w=0.15u l=0.13u m=32
XHD6 tap_local low6 tap_local vss sg13_lv_nmos w=0.15u l=0.13u m=64
XHD7 tap_local low7 tap_local vss sg13_lv_nmos w=0.15u l=0.13u m=128

* bit drivers
* Each bit's two gates come from cross-coupled NORs, each fed back through a buffer. A tap switch still conducts
* well below the NOR threshold once its bottom plate is at vss, so the other side waits for the buffered copy.
XRB1 run_delay run vdd vss sg13g2_dlygate4sd1_1
XRB2 run_bits run run_delay vdd vss sg13g2_and2_2 ; late to start, prompt to return the plates
XS0 select0 d0 run_bits vdd vss sg13g2_and2_1
XS1 select1 d1 run_bits vdd vss sg13g2_and2_1
XS2 select2 d2 run_bits vdd vss sg13g2_and2_1
XS3 select3 d3 run_bits vdd vss sg13g2_and2_1
XS4 select4 d4 run_bits vdd vss sg13g2_and2_1
XS5 select5 d5 run_bits vdd vss sg13g2_and2_1
XS6 select6 d6 run_bits vdd vss sg13g2_and2_1
XS7 select7 d7 run_bits vdd vss sg13g2_and2_1
XSN0 select_n0 select0 vdd vss sg13g2_inv_1
XSN1 select_n1 select1 vdd vss sg13g2_inv_1
XSN2 select_n2 select2 vdd vss sg13g2_inv_1
XSN3 select_n3 select3 vdd vss sg13g2_inv_1
XSN4 select_n4 select4 vdd vss sg13g2_inv_1
XSN5 select_n5 select5 vdd vss sg13g2_inv_1
XSN6 select_n6 select6 vdd vss sg13g2_inv_1
XSN7 select_n7 select7 vdd vss sg13g2_inv_1
XGH0 high0 select0 low_done0 vdd vss sg13g2_nor2_1
XGH1 high1 select1 low_done1 vdd vss sg13g2_nor2_1
XGH2 high2 select2 low_done2 vdd vss sg13g2_nor2_1
XGH3 high3 select3 low_done3 vdd vss sg13g2_nor2_1
XGH4 high4 select4 low_done4 vdd vss sg13g2_nor2_1
XGH5 high5 select5 low_done5 vdd vss sg13g2_nor2_1
XGH6 high6_early select6 low_done6 vdd vss sg13g2_nor2_1
XBH6 high6 high6_early vdd vss sg13g2_buf_2
XGH7 high7_early select7 low_done7 vdd vss sg13g2_nor2_1
XBH7 high7 high7_early vdd vss sg13g2_buf_4
XGL0 low0 select_n0 high_done0 vdd vss sg13g2_nor2_1
XGL1 low1 select_n1 high_done1 vdd vss sg13g2_nor2_1
XGL2 low2 select_n2 high_done2 vdd vss sg13g2_nor2_1
XGL3 low3 select_n3 high_done3 vdd vss sg13g2_nor2_1
XGL4 low4 select_n4 high_done4 vdd vss sg13g2_nor2_1
XGL5 low5 select_n5 high_done5 vdd vss sg13g2_nor2_2
XGL6 low6_early select_n6 high_done6 vdd vss sg13g2_nor2_1
XBL6 low6 low6_early vdd vss sg13g2_buf_4
XGL7 low7_early select_n7 high_done7 vdd vss sg13g2_nor2_1
XBL7 low7 low7_early vdd vss sg13g2_buf_8
XDH0 high_done0 high0 vdd vss sg13g2_buf_1
XDH1 high_done1 high1 vdd vss sg13g2_buf_1
XDH2 high_done2 high2 vdd vss sg13g2_buf_1
XDH3 high_done3 high3 vdd vss sg13g2_buf_1
XDH4 high_done4 high4 vdd vss sg13g2_buf_1
XDH5 high_done5 high5 vdd vss sg13g2_buf_1
XDH6 high_done6 high6 vdd vss sg13g2_buf_1
XDH7 high_done7 high7 vdd vss sg13g2_buf_1
XDL0 low_done0 low0 vdd vss sg13g2_buf_1
XDL1 low_done1 low1 vdd vss sg13g2_buf_1
XDL2 low_done2 low2 vdd vss sg13g2_buf_1
XDL3 low_done3 low3 vdd vss sg13g2_buf_1
XDL4 low_done4 low4 vdd vss sg13g2_buf_1
XDL5 low_done5 low5 vdd vss sg13g2_buf_1
XDL6 low_done6 low6 vdd vss sg13g2_buf_1
XDL7 low_done7 low7 vdd vss sg13g2_buf_1

* comparator input stage
XMTL tail pbias vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2 m=6 ; 300 uA
* Pair bodies on the tail, for headroom at ss, -40 C and 1.14 V
XM1 stage_ramp ramp tail tail sg13_lv_pmos w=40u l=0.13u ng=8 ; weak inversion, most gm per current
XM2 stage_trip trip tail tail sg13_lv_pmos w=40u l=0.13u ng=8
XML1 stage_ramp stage_ramp vss vss sg13_lv_nmos w=2.25u l=0.2u ; diode loads keep this stage fast
XML2 stage_trip stage_trip vss vss sg13_lv_nmos w=2.25u l=0.2u

* comparator output stage
XM3 compare stage_ramp vss vss sg13_lv_nmos w=2.25u l=0.2u
XM4 mirror stage_trip vss vss sg13_lv_nmos w=2.25u l=0.2u
XM5 mirror mirror vdd vdd sg13_lv_pmos w=4.5u l=0.2u
XM6 compare mirror vdd vdd sg13_lv_pmos w=4.5u l=0.2u

* output driver
XI1 compare_n compare vdd vss sg13g2_inv_2
XI2 out compare_n vdd vss sg13g2_inv_4

* edge capture and sequencing
* The ramp current starts one delay cell after the edge, when the bottom plates have settled and the comparator
* has followed the new start level.
XFF run stop in vdd rearm_n vdd vss sg13g2_dfrbp_1
XI4 delay1 out vdd vss sg13g2_inv_1
XI5 delay2 delay1 vdd vss sg13g2_inv_1
XI6 rearm_n delay2 vdd vss sg13g2_inv_1
XRL run_late run_bits vdd vss sg13g2_dlygate4sd2_1
XCN charge_n run run_late compare_n vdd vss sg13g2_nand3_1
XCP charge charge_n vdd vss sg13g2_inv_2
XCI clear run vdd vss sg13g2_inv_2
XRR tap_refresh run vdd vss sg13g2_inv_2

* wire estimates
CW1 ramp vss 15f
CW2 trip vss 3f
CW3 clear vss 3f
CW4 stage_ramp vss 2f
CW5 stage_trip vss 2f
CW6 compare vss 2f
CW7 out vss 3f
CW9 tap_local vss 10f
CW10 charge_n vss 5f
CW11 charge vss 5f
CW12 kick vss 2f
.ends
