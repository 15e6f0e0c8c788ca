* Constant-slope DTC: a code-steered current parks the ramp on rppd, then all of it charges the ramp to a fixed trip level
.subckt dtc in out d0 d1 d2 d3 d4 d5 d6 d7 ibias vdd vss

* bias input and unit reference
XMB1 ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=2
XMB2 pref ibias vss vss sg13_lv_nmos w=4u l=1u ng=2
XMB3 pref pref vdd vdd sg13_lv_pmos w=0.5u l=1u m=39 ; 39 units at 50 uA, so one unit is 1.28 uA
XRB pref pbias vss rppd w=0.5u l=10u b=0
XCB pbias vdd cap_cmim w=40u l=40u ; 2.4 pF, nothing on this line switches, so it only filters noise

* comparator tail reference
* The tail follows the ramp until the crossing, so it gets a dense device of its own with a small drain.
XMB5 tail_ref ibias vss vss sg13_lv_nmos w=2u l=1u
XMB6 tail_ref tail_ref vdd vdd sg13_lv_pmos w=2.5u l=0.5u ; 25 uA
XRTB tail_ref tail_bias vss rppd w=0.5u l=20u b=0
XCTB tail_bias vdd cap_cmim w=30u l=30u

* cascode bias
XMPC cascode_top cascode_top vdd vdd sg13_lv_pmos w=1u l=0.5u
XRC cascode_top pcas vss rppd w=0.5u l=60u b=0 ; about 31 kohm, leaves the unit mirrors 0.35 V
XNC pcas ibias vss vss sg13_lv_nmos w=0.8u l=1u
XCC pcas vdd cap_cmim w=40u l=40u

* trip level
XMT trip_source pbias vdd vdd sg13_lv_pmos w=0.5u l=1u m=39
XKT trip pcas trip_source vdd sg13_lv_pmos w=15.6u l=0.13u ng=4
XRT trip vss vss rppd w=1u l=34u b=0 ; about 8.9 kohm, trip level near 0.44 V
XCT trip vss cap_cmim w=80u l=80u ; 9.5 pF against the kick of the pair's overlap capacitance

* ramp current, a base of 16 units and one branch for each bit
XMUbase unitbase pbias vdd vdd sg13_lv_pmos w=0.5u l=1u m=16
XMU0 unit0 pbias vdd vdd sg13_lv_pmos w=0.5u l=1u m=1
XMU1 unit1 pbias vdd vdd sg13_lv_pmos w=0.5u l=1u m=2
XMU2 unit2 pbias vdd vdd sg13_lv_pmos w=0.5u l=1u m=4
XMU3 unit3 pbias vdd vdd sg13_lv_pmos w=0.5u l=1u m=8
XMU4 unit4 pbias vdd vdd sg13_lv_pmos w=0.5u l=1u m=16
XMU5 unit5 pbias vdd vdd sg13_lv_pmos w=0.5u l=1u m=32
XMU6 unit6 pbias vdd vdd sg13_lv_pmos w=0.5u l=1u m=64
XMU7 unit7 pbias vdd vdd sg13_lv_pmos w=0.5u l=1u m=128
* Cascodes and switches are fingered devices, which keeps the drains on the park node and the switching nodes small.
XKCbase steerbase pcas unitbase vdd sg13_lv_pmos w=6.4u l=0.13u ng=2
XKC0 steer0 pcas unit0 vdd sg13_lv_pmos w=0.4u l=0.13u
XKC1 steer1 pcas unit1 vdd sg13_lv_pmos w=0.8u l=0.13u
XKC2 steer2 pcas unit2 vdd sg13_lv_pmos w=1.6u l=0.13u
XKC3 steer3 pcas unit3 vdd sg13_lv_pmos w=3.2u l=0.13u ng=2
XKC4 steer4 pcas unit4 vdd sg13_lv_pmos w=6.4u l=0.13u ng=2
XKC5 steer5 pcas unit5 vdd sg13_lv_pmos w=12.8u l=0.13u ng=4
XKC6 steer6 pcas unit6 vdd sg13_lv_pmos w=25.6u l=0.13u ng=8
XKC7 steer7 pcas unit7 vdd sg13_lv_pmos w=51.2u l=0.13u ng=16

* steering
* Every branch moves to the ramp at the edge, from the park node or the dump, so the switching that the ramp
* sees is the same at every code. The code only decides where a branch waits between edges.
XSRbase ramp reset_ramp steerbase vdd sg13_lv_pmos w=3.2u l=0.3u ng=2
XSR0 ramp reset_ramp steer0 vdd sg13_lv_pmos w=0.2u l=0.3u
XSR1 ramp reset_ramp steer1 vdd sg13_lv_pmos w=0.4u l=0.3u
XSR2 ramp reset_ramp steer2 vdd sg13_lv_pmos w=0.8u l=0.3u
XSR3 ramp reset_ramp steer3 vdd sg13_lv_pmos w=1.6u l=0.3u ng=2
XSR4 ramp reset_ramp steer4 vdd sg13_lv_pmos w=3.2u l=0.3u ng=2
XSR5 ramp reset_ramp steer5 vdd sg13_lv_pmos w=6.4u l=0.3u ng=4
XSR6 ramp reset_ramp steer6 vdd sg13_lv_pmos w=12.8u l=0.3u ng=8
XSR7 ramp reset_ramp steer7 vdd sg13_lv_pmos w=25.6u l=0.3u ng=16
XSPbase park charge steerbase vdd sg13_lv_pmos w=3.2u l=0.3u ng=2
XSP0 park park_gate0 steer0 vdd sg13_lv_pmos w=0.2u l=0.3u
XSP1 park park_gate1 steer1 vdd sg13_lv_pmos w=0.4u l=0.3u
XSP2 park park_gate2 steer2 vdd sg13_lv_pmos w=0.8u l=0.3u
XSP3 park park_gate3 steer3 vdd sg13_lv_pmos w=1.6u l=0.3u ng=2
XSP4 park park_gate4 steer4 vdd sg13_lv_pmos w=3.2u l=0.3u ng=2
XSP5 park park_gate5 steer5 vdd sg13_lv_pmos w=6.4u l=0.3u ng=4
XSP6 park park_gate6 steer6 vdd sg13_lv_pmos w=12.8u l=0.3u ng=8
XSP7 park park_gate7 steer7 vdd sg13_lv_pmos w=25.6u l=0.3u ng=16
XSD0 vss dump_gate0 steer0 vdd sg13_lv_pmos w=0.2u l=0.3u
XSD1 vss dump_gate1 steer1 vdd sg13_lv_pmos w=0.4u l=0.3u
XSD2 vss dump_gate2 steer2 vdd sg13_lv_pmos w=0.8u l=0.3u
XSD3 vss dump_gate3 steer3 vdd sg13_lv_pmos w=1.6u l=0.3u ng=2
XSD4 vss dump_gate4 steer4 vdd sg13_lv_pmos w=3.2u l=0.3u ng=2
XSD5 vss dump_gate5 steer5 vdd sg13_lv_pmos w=6.4u l=0.3u ng=4
XSD6 vss dump_gate6 steer6 vdd sg13_lv_pmos w=12.8u l=0.3u ng=8
XSD7 vss dump_gate7 steer7 vdd sg13_lv_pmos w=25.6u l=0.3u ng=16

* The dummy takes back the charge that the falling switch gates couple into the ramp.
XSX ramp charge ramp vdd sg13_lv_pmos w=27.1u l=0.13u ng=8

XN0 code_n0 d0 vdd vss sg13g2_inv_1
XN1 code_n1 d1 vdd vss sg13g2_inv_1
XN2 code_n2 d2 vdd vss sg13g2_inv_1
XN3 code_n3 d3 vdd vss sg13g2_inv_1
XN4 code_n4 d4 vdd vss sg13g2_inv_1
XN5 code_n5 d5 vdd vss sg13g2_inv_1
XN6 code_n6 d6 vdd vss sg13g2_inv_1
XN7 code_n7 d7 vdd vss sg13g2_inv_1
XGP0 park_gate0 reset_ramp code_n0 vdd vss sg13g2_nand2_1
XGP1 park_gate1 reset_ramp code_n1 vdd vss sg13g2_nand2_1
XGP2 park_gate2 reset_ramp code_n2 vdd vss sg13g2_nand2_1
XGP3 park_gate3 reset_ramp code_n3 vdd vss sg13g2_nand2_1
XGP4 park_gate4 reset_ramp code_n4 vdd vss sg13g2_nand2_1
XGP5 park_gate5 reset_ramp code_n5 vdd vss sg13g2_nand2_2
XGP6 park_gate6 reset_ramp code_n6 vdd vss sg13g2_nand2_2
XGP7 park_gate7 reset_ramp code_n7 vdd vss sg13g2_nand2_2
XGD0 dump_gate0 reset_ramp d0 vdd vss sg13g2_nand2_1
XGD1 dump_gate1 reset_ramp d1 vdd vss sg13g2_nand2_1
XGD2 dump_gate2 reset_ramp d2 vdd vss sg13g2_nand2_1
XGD3 dump_gate3 reset_ramp d3 vdd vss sg13g2_nand2_1
XGD4 dump_gate4 reset_ramp d4 vdd vss sg13g2_nand2_1
XGD5 dump_gate5 reset_ramp d5 vdd vss sg13g2_nand2_2
XGD6 dump_gate6 reset_ramp d6 vdd vss sg13g2_nand2_2
XGD7 dump_gate7 reset_ramp d7 vdd vss sg13g2_nand2_2

* park node and ramp load
* Between edges the ramp sits on the park node, whose level is rppd times the current of the base and the bits at 0.
XRS park vss vss rppd w=2u l=6.8u b=0 ; about 890 ohm, 0.31 V at code 0, settles in about 0.35 ns
XMP park reset_ramp ramp vss sg13_lv_nmos w=4u l=0.13u ; carries no current between edges, so it does not move the park level
XCR ramp vss cap_cmim w=13u l=13u ; with the parasitics about 0.39 pF, 0.88 mV/ps at 347 uA and about 310 ps of range

* comparator input stage
XMTL tail tail_bias vdd vdd sg13_lv_pmos w=2.5u l=0.5u m=6 ; 150 uA
XM1 stage_ramp ramp tail tail sg13_lv_pmos w=40u l=0.13u ng=8
XM2 stage_trip trip tail tail sg13_lv_pmos w=40u l=0.13u ng=8
XML1 stage_ramp stage_ramp vss vss sg13_lv_nmos w=2.25u l=0.2u
XML2 stage_trip stage_trip vss vss sg13_lv_nmos w=2.25u l=0.2u

* comparator output stage
XM3 compare stage_ramp vss vss sg13_lv_nmos w=4.5u l=0.2u
XM4 mirror stage_trip vss vss sg13_lv_nmos w=4.5u l=0.2u
XM5 mirror mirror vdd vdd sg13_lv_pmos w=9u l=0.2u
XM6 compare mirror vdd vdd sg13_lv_pmos w=9u l=0.2u

* output driver
XI1 compare_n compare vdd vss sg13g2_inv_2
XI2 out compare_n vdd vss sg13g2_inv_4

* edge capture, ramp control and self reset
XFF run stop in vdd rearm_n vdd vss sg13g2_dfrbp_1
XE1 charge_early stop compare vdd vss sg13g2_nor2_2
XE2 reset_ramp charge_early vdd vss sg13g2_inv_8
XE3 charge reset_ramp vdd vss sg13g2_inv_8
XI4 delay1 out vdd vss sg13g2_inv_1
XI5 delay2 delay1 vdd vss sg13g2_inv_1
XI6 rearm_n delay2 vdd vss sg13g2_inv_1

* wire estimates
CW1 ramp vss 15f
CW2 trip vss 3f
CW3 reset_ramp vss 15f
CW4 stage_ramp vss 2f
CW5 stage_trip vss 2f
CW6 compare vss 2f
CW7 out vss 3f
CW8 park vss 5f
.ends
