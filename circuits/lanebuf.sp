* lanebuf: CML to CMOS lane clock buffer with a differential first stage

.subckt lanebuf inp inn out ibias vdd vss

* tail bias
XMbias ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=2
XMtail t ibias vss vss sg13_lv_nmos w=48u l=1u ng=24 $ 12 times the 50 uA bias

* differential first stage
* The gates sit directly on the div2 outputs, whose common mode of vdd minus 0.3 V leaves
* the tail 0.3 V at the slow corner. The pair switches fully on 0.4 V a side.
XM1a x inn t vss sg13_lv_nmos w=6u l=0.4u ng=4 $ 3.2 um2 for matching, light div2 load
XM1b a inp t vss sg13_lv_nmos w=6u l=0.4u ng=4
XM2aa x x vdd vdd sg13_lv_pmos w=6u l=0.4u ng=2
XM2ab x x vdd vdd sg13_lv_pmos w=6u l=0.4u ng=2
XM2ba a x vdd vdd sg13_lv_pmos w=6u l=0.4u ng=2
XM2bb a x vdd vdd sg13_lv_pmos w=6u l=0.4u ng=2

* coupling to the CMOS chain
XCa a xa cap_cmim w=10u l=10u $ 150 fF, twice the inverter input

* self-biased inverter
* The feedback resistor centres the inverter on the average of the pair output, which sets
* the duty cycle at every corner.
XRfb b xa vss rppd w=0.4u l=31u b=0 $ 20 kohm, 3 ns with the 150 fF
XM3n b xa vss vss sg13_lv_nmos w=4u l=0.26u ng=2
XM3p b xa vdd vdd sg13_lv_pmos w=8u l=0.26u ng=4

* predriver
XM5na d b vss vss sg13_lv_nmos w=2u l=0.26u
XM5nb d b vss vss sg13_lv_nmos w=2u l=0.26u
XM5nc d b vss vss sg13_lv_nmos w=2u l=0.26u
XM5nd d b vss vss sg13_lv_nmos w=2u l=0.26u
XM5pa d b vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2
XM5pb d b vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2
XM5pc d b vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2
XM5pd d b vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2

* driver
* The kit draws one length error for each instance, however many fingers it has, so the
* driver is drawn as two instances, which cuts that part of the lane skew by 1.4.
XM6na out d vss vss sg13_lv_nmos w=2.5u l=0.13u
XM6nb out d vss vss sg13_lv_nmos w=2.5u l=0.13u
XM6nc out d vss vss sg13_lv_nmos w=2.5u l=0.13u
XM6nd out d vss vss sg13_lv_nmos w=2.5u l=0.13u
XM6pa out d vdd vdd sg13_lv_pmos w=5.2u l=0.13u ng=2
XM6pb out d vdd vdd sg13_lv_pmos w=5.2u l=0.13u ng=2
XM6pc out d vdd vdd sg13_lv_pmos w=5.2u l=0.13u ng=2
XM6pd out d vdd vdd sg13_lv_pmos w=5.2u l=0.13u ng=2

* wire estimates
Cwa a vss 3f
Cwt t vss 2f

.ends lanebuf
