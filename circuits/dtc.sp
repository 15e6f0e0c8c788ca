* Variable-slope DTC: a gated current ramp on a code-switched cap_cmim bank, tripped at a mirrored I times R level
.subckt dtc in out d0 d1 d2 d3 d4 d5 d6 d7 ibias vdd vss

* bias input and PMOS reference
XMB1 ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=2
XMB2 pref ibias vss vss sg13_lv_nmos w=4u l=1u ng=2
XMB3 pref pref vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2
XRB pref pbias vss rppd w=0.5u l=10u b=0
* The ramp source kicks pbias through its gate charge at every start. Keep this cap large, because a kick that recovers within the ramp bends the transfer.
XCB pbias vdd cap_cmim w=40u l=40u

* trip level
XMT trip pbias vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2 m=2 ; 100 uA, twice the reference for lower relative noise
XRT trip vss vss rppd w=2u l=37.5u b=0 ; about 4.9 kohm, trip level near 0.48 V
XCT trip vss cap_cmim w=50u l=50u ; 3.7 pF, filters the copy's noise to 9 MHz

* ramp source and reset
XMR ramp_source pbias vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2 m=13 ; 650 uA, sets 340 ps of range with the bank below
XMS ramp reset_ramp ramp_source vdd sg13_lv_pmos w=20u l=0.13u ng=8
XMZ ramp reset_ramp vss vss sg13_lv_nmos w=10u l=0.13u ng=4 ; empties the full bank well within the output pulse

* capacitor bank
* Units of 1.2 um square, about 2.35 fF each, so every bit is a whole number of equal cells.
XC0 ramp bottom0 cap_cmim w=1.2u l=1.2u m=1
XC1 ramp bottom1 cap_cmim w=1.2u l=1.2u m=2
XC2 ramp bottom2 cap_cmim w=1.2u l=1.2u m=4
XC3 ramp bottom3 cap_cmim w=1.2u l=1.2u m=8
XC4 ramp bottom4 cap_cmim w=1.2u l=1.2u m=16
XC5 ramp bottom5 cap_cmim w=1.2u l=1.2u m=32
XC6 ramp bottom6 cap_cmim w=1.2u l=1.2u m=64
XC7 ramp bottom7 cap_cmim w=1.2u l=1.2u m=128

* Bottom-plate switches see the full supply on their gates. They scale with the bit, so every bit has the same RC of about 2 ps.
XW0 bottom0 d0 vss vss sg13_lv_nmos w=1u l=0.13u m=1
XW1 bottom1 d1 vss vss sg13_lv_nmos w=1u l=0.13u m=2
XW2 bottom2 d2 vss vss sg13_lv_nmos w=1u l=0.13u m=4
XW3 bottom3 d3 vss vss sg13_lv_nmos w=1u l=0.13u m=8
XW4 bottom4 d4 vss vss sg13_lv_nmos w=1u l=0.13u m=16
XW5 bottom5 d5 vss vss sg13_lv_nmos w=1u l=0.13u m=32
XW6 bottom6 d6 vss vss sg13_lv_nmos w=1u l=0.13u m=64
XW7 bottom7 d7 vss vss sg13_lv_nmos w=1u l=0.13u m=128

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

* edge capture and self reset
XFF run stop in vdd rearm_n vdd vss sg13g2_dfrbp_1
XI3 reset_ramp stop vdd vss sg13g2_buf_4
XI4 delay1 out vdd vss sg13g2_inv_1
XI5 delay2 delay1 vdd vss sg13g2_inv_1
XI6 rearm_n delay2 vdd vss sg13g2_inv_1

* wire estimates
CW1 ramp vss 15f
CW2 trip vss 3f
CW3 reset_ramp vss 5f
CW4 stage_ramp vss 2f
CW5 stage_trip vss 2f
CW6 compare vss 2f
CW7 out vss 3f
.ends
