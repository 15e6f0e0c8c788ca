* coarse_bank: 5-bit binary switched MIM bank across the tank
.subckt coarse_bank tp tn c0 c1 c2 c3 c4 vlow vdd vss

* A unit is a MIM cap on each side with an NMOS switch between the bottom plates.
* Off plates are held at vdd through rppd from the inverted bit, not by a PMOS,
* because they swing about 0.5 V above vdd and would forward-bias a p+ drain.
* Every unit has its own resistor so that the resistor capacitance stays binary.
* The switch gate idles at vlow (0.25 V) rather than 0 V, so an off switch sees
* at most vdd plus the plate swing less vlow across its oxide. It stays off
* because the plate never falls below about 0.7 V.

* bit 0, weight 1
XCA0 tp a0 cap_cmim w=3.1u l=3.1u m=1 ; 14.6 fF, 24 MHz a unit at mid band
XCB0 tn b0 cap_cmim w=3.1u l=3.1u m=1
XS0 a0 g0 b0 vss sg13_lv_nmos w=6.2u l=0.13u ng=4 m=1 ; unit Q of 40 on, off/on of 0.3
XRA0 a0 n0 vss rppd w=0.5u l=77u b=0 m=1 ; 40 kohm, 0.8 ns with the plate
XRB0 b0 n0 vss rppd w=0.5u l=77u b=0 m=1
XIP0 n0 c0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XIN0 n0 c0 vss vss sg13_lv_nmos w=0.15u l=0.13u
XGP0 g0 n0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; static code, minimum drivers
XGN0 g0 n0 vlow vss sg13_lv_nmos w=0.15u l=0.13u

* bit 1, weight 2
XCA1 tp a1 cap_cmim w=3.1u l=3.1u m=2
XCB1 tn b1 cap_cmim w=3.1u l=3.1u m=2
XS1 a1 g1 b1 vss sg13_lv_nmos w=6.2u l=0.13u ng=4 m=2
XRA1 a1 n1 vss rppd w=0.5u l=77u b=0 m=2
XRB1 b1 n1 vss rppd w=0.5u l=77u b=0 m=2
XIP1 n1 c1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XIN1 n1 c1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XGP1 g1 n1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XGN1 g1 n1 vlow vss sg13_lv_nmos w=0.15u l=0.13u

* bit 2, weight 4
XCA2 tp a2 cap_cmim w=3.1u l=3.1u m=4
XCB2 tn b2 cap_cmim w=3.1u l=3.1u m=4
XS2 a2 g2 b2 vss sg13_lv_nmos w=6.2u l=0.13u ng=4 m=4
XRA2 a2 n2 vss rppd w=0.5u l=77u b=0 m=4
XRB2 b2 n2 vss rppd w=0.5u l=77u b=0 m=4
XIP2 n2 c2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XIN2 n2 c2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XGP2 g2 n2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XGN2 g2 n2 vlow vss sg13_lv_nmos w=0.15u l=0.13u

* bit 3, weight 8
XCA3 tp a3 cap_cmim w=3.1u l=3.1u m=8
XCB3 tn b3 cap_cmim w=3.1u l=3.1u m=8
XS3 a3 g3 b3 vss sg13_lv_nmos w=6.2u l=0.13u ng=4 m=8
XRA3 a3 n3 vss rppd w=0.5u l=77u b=0 m=8
XRB3 b3 n3 vss rppd w=0.5u l=77u b=0 m=8
XIP3 n3 c3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XIN3 n3 c3 vss vss sg13_lv_nmos w=0.15u l=0.13u
XGP3 g3 n3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XGN3 g3 n3 vlow vss sg13_lv_nmos w=0.15u l=0.13u

* bit 4, weight 16
XCA4 tp a4 cap_cmim w=3.1u l=3.1u m=16
XCB4 tn b4 cap_cmim w=3.1u l=3.1u m=16
XS4 a4 g4 b4 vss sg13_lv_nmos w=6.2u l=0.13u ng=4 m=16
XRA4 a4 n4 vss rppd w=0.5u l=77u b=0 m=16
XRB4 b4 n4 vss rppd w=0.5u l=77u b=0 m=16
XIP4 n4 c4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XIN4 n4 c4 vss vss sg13_lv_nmos w=0.15u l=0.13u
XGP4 g4 n4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XGN4 g4 n4 vlow vss sg13_lv_nmos w=0.15u l=0.13u

.ends coarse_bank
