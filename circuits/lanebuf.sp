* lanebuf: CML to CMOS lane clock buffer with a differential first stage

.subckt lanebuf inp inn out ibias vdd vss

* The kit draws one length error of 2 nm for each instance, however many fingers it has,
* so every device on the edge path is split into parallel instances. The rising edge at
* out, which sets the quadrature spacing, runs through XM1e-g, XM2b, XM3p, XM4n and XM5p.

* tail bias
XMbias ibias ibias vss vss sg13_lv_nmos w=8u l=2u ng=2 $ 4x the area of a 4u/1u diode, its error moves every lane edge
XMtail t ibias vss vss sg13_lv_nmos w=144u l=2u ng=36 $ 900 uA, 18 times the lane bias

* input pair
* The gates sit directly on the div2 outputs. Their common mode of about vdd minus 0.3 V
* gives far more drive than a bias at vdd/2, and 0.4 V a side switches the pair fully.
* inp drives the output side, so a is inverted and three inverters follow.
XM1a x inn t vss sg13_lv_nmos w=3u l=0.26u ng=2 $ 9u a side, 12u cost div2 its 7 GHz step at slow
XM1b x inn t vss sg13_lv_nmos w=3u l=0.26u ng=2
XM1c x inn t vss sg13_lv_nmos w=3u l=0.26u ng=2
XM1e a inp t vss sg13_lv_nmos w=3u l=0.26u ng=2
XM1f a inp t vss sg13_lv_nmos w=3u l=0.26u ng=2
XM1g a inp t vss sg13_lv_nmos w=3u l=0.26u ng=2

* mirror load
XM2a0 x x vdd vdd sg13_lv_pmos w=3u l=0.26u
XM2a1 x x vdd vdd sg13_lv_pmos w=3u l=0.26u
XM2a2 x x vdd vdd sg13_lv_pmos w=3u l=0.26u
XM2a3 x x vdd vdd sg13_lv_pmos w=3u l=0.26u
XM2a4 x x vdd vdd sg13_lv_pmos w=3u l=0.26u
XM2a5 x x vdd vdd sg13_lv_pmos w=3u l=0.26u
XM2b0 a x vdd vdd sg13_lv_pmos w=3u l=0.26u
XM2b1 a x vdd vdd sg13_lv_pmos w=3u l=0.26u
XM2b2 a x vdd vdd sg13_lv_pmos w=3u l=0.26u
XM2b3 a x vdd vdd sg13_lv_pmos w=3u l=0.26u
XM2b4 a x vdd vdd sg13_lv_pmos w=3u l=0.26u
XM2b5 a x vdd vdd sg13_lv_pmos w=3u l=0.26u

* coupling
XCa a xa cap_cmim w=14u l=14u $ 294 fF, about four times the inverter input

* self-biased inverter
* The feedback resistor centres the inverter on the average of the pair output, which sets
* the duty cycle at every corner.
XRfb b xa vss rppd w=0.5u l=19.3u b=0 $ 10 kohm, 3 ns with the 294 fF; 0.5 um is the narrowest rppd
XM3n0 b xa vss vss sg13_lv_nmos w=1.5u l=0.13u $ short, at 0.26 um the slow corner lost half its swing
XM3n1 b xa vss vss sg13_lv_nmos w=1.5u l=0.13u
XM3n2 b xa vss vss sg13_lv_nmos w=1.5u l=0.13u
XM3n3 b xa vss vss sg13_lv_nmos w=1.5u l=0.13u
XM3n4 b xa vss vss sg13_lv_nmos w=1.5u l=0.13u
XM3n5 b xa vss vss sg13_lv_nmos w=1.5u l=0.13u
XM3n6 b xa vss vss sg13_lv_nmos w=1.5u l=0.13u
XM3n7 b xa vss vss sg13_lv_nmos w=1.5u l=0.13u
XM3p0 b xa vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM3p1 b xa vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM3p2 b xa vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM3p3 b xa vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM3p4 b xa vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM3p5 b xa vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM3p6 b xa vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM3p7 b xa vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2

* predriver
* A copy of the self-biased inverter in length and ratio, so its threshold sits where that
* inverter is biased.
XM4n0 d b vss vss sg13_lv_nmos w=1.5u l=0.13u
XM4n1 d b vss vss sg13_lv_nmos w=1.5u l=0.13u
XM4n2 d b vss vss sg13_lv_nmos w=1.5u l=0.13u
XM4n3 d b vss vss sg13_lv_nmos w=1.5u l=0.13u
XM4n4 d b vss vss sg13_lv_nmos w=1.5u l=0.13u
XM4n5 d b vss vss sg13_lv_nmos w=1.5u l=0.13u
XM4n6 d b vss vss sg13_lv_nmos w=1.5u l=0.13u
XM4n7 d b vss vss sg13_lv_nmos w=1.5u l=0.13u
XM4p0 d b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM4p1 d b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM4p2 d b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM4p3 d b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM4p4 d b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM4p5 d b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM4p6 d b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM4p7 d b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2

* driver
XM5n0 out d vss vss sg13_lv_nmos w=1.25u l=0.13u
XM5n1 out d vss vss sg13_lv_nmos w=1.25u l=0.13u
XM5n2 out d vss vss sg13_lv_nmos w=1.25u l=0.13u
XM5n3 out d vss vss sg13_lv_nmos w=1.25u l=0.13u
XM5n4 out d vss vss sg13_lv_nmos w=1.25u l=0.13u
XM5n5 out d vss vss sg13_lv_nmos w=1.25u l=0.13u
XM5n6 out d vss vss sg13_lv_nmos w=1.25u l=0.13u
XM5n7 out d vss vss sg13_lv_nmos w=1.25u l=0.13u
XM5n8 out d vss vss sg13_lv_nmos w=1.25u l=0.13u
XM5n9 out d vss vss sg13_lv_nmos w=1.25u l=0.13u
XM5n10 out d vss vss sg13_lv_nmos w=1.25u l=0.13u
XM5n11 out d vss vss sg13_lv_nmos w=1.25u l=0.13u
XM5n12 out d vss vss sg13_lv_nmos w=1.25u l=0.13u
XM5n13 out d vss vss sg13_lv_nmos w=1.25u l=0.13u
XM5n14 out d vss vss sg13_lv_nmos w=1.25u l=0.13u
XM5n15 out d vss vss sg13_lv_nmos w=1.25u l=0.13u
XM5p0 out d vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2 $ trimmed for duty into 50 ohm and 150 fF
XM5p1 out d vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2
XM5p2 out d vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2
XM5p3 out d vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2
XM5p4 out d vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2
XM5p5 out d vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2
XM5p6 out d vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2
XM5p7 out d vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2
XM5p8 out d vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2
XM5p9 out d vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2
XM5p10 out d vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2
XM5p11 out d vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2
XM5p12 out d vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2
XM5p13 out d vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2
XM5p14 out d vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2
XM5p15 out d vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2


.ends lanebuf
