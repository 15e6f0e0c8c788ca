* lanebuf: CML to CMOS lane clock buffer with a differential first stage

.subckt lanebuf inp inn out ibias vdd vss

* The kit draws one length error of 2 nm for each instance, however many fingers it has,
* so the mirror, the inverters and the driver are split into parallel instances.

* tail bias
XMbias ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 $ long, its error moves every lane edge
XMtail t ibias vss vss sg13_lv_nmos w=48u l=1u ng=24 $ 600 uA, 12 times the lane bias

* input pair
* The gates sit directly on the div2 outputs. Their common mode of about vdd minus 0.3 V
* gives far more drive than a bias at vdd/2, and 0.4 V a side switches the pair fully.
* inp drives the output side, so a is inverted and three inverters follow.
XM1a x inn t vss sg13_lv_nmos w=6u l=0.26u ng=4 $ 1.6 um2, small enough for div2 to pass 8 GHz
XM1b a inp t vss sg13_lv_nmos w=6u l=0.26u ng=4

* mirror load
XM2aa x x vdd vdd sg13_lv_pmos w=6u l=0.26u ng=2
XM2ab x x vdd vdd sg13_lv_pmos w=6u l=0.26u ng=2
XM2ba a x vdd vdd sg13_lv_pmos w=6u l=0.26u ng=2
XM2bb a x vdd vdd sg13_lv_pmos w=6u l=0.26u ng=2

* coupling
XCa a xa cap_cmim w=10u l=10u $ 150 fF, four times the inverter input

* self-biased inverter
* The feedback resistor centres the inverter on the average of the pair output, which sets
* the duty cycle at every corner.
XRfb b xa vss rppd w=0.4u l=31u b=0 $ 20 kohm, 3 ns with the 150 fF
XM3na b xa vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ short, at 0.26 um the slow corner lost half its swing
XM3nb b xa vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XM3pa b xa vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XM3pb b xa vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2

* predriver
* A copy of the self-biased inverter in length and ratio, so its threshold sits where that
* inverter is biased.
XM4na d b vss vss sg13_lv_nmos w=1.5u l=0.13u
XM4nb d b vss vss sg13_lv_nmos w=1.5u l=0.13u
XM4nc d b vss vss sg13_lv_nmos w=1.5u l=0.13u
XM4nd d b vss vss sg13_lv_nmos w=1.5u l=0.13u
XM4pa d b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM4pb d b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM4pc d b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM4pd d b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2

* driver
XM5na out d vss vss sg13_lv_nmos w=2.5u l=0.13u
XM5nb out d vss vss sg13_lv_nmos w=2.5u l=0.13u
XM5nc out d vss vss sg13_lv_nmos w=2.5u l=0.13u
XM5nd out d vss vss sg13_lv_nmos w=2.5u l=0.13u
XM5pa out d vdd vdd sg13_lv_pmos w=5.2u l=0.13u ng=2 $ trimmed for duty into 50 ohm and 150 fF
XM5pb out d vdd vdd sg13_lv_pmos w=5.2u l=0.13u ng=2
XM5pc out d vdd vdd sg13_lv_pmos w=5.2u l=0.13u ng=2
XM5pd out d vdd vdd sg13_lv_pmos w=5.2u l=0.13u ng=2

* wire estimates
Cwa a vss 3f
Cwt t vss 2f

.ends lanebuf
