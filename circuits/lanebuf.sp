* lanebuf: CML to CMOS lane clock buffer with self-biased duty-cycle correction

.subckt lanebuf inp inn out ibias vdd vss

* bias termination
* The buffer needs no bias current. The diode only gives the bias block's output a load.
XMterm ibias ibias vss vss sg13_lv_nmos w=1u l=0.5u

* input coupling
XCp inp xp cap_cmim w=13u l=13u $ 250 fF, about three times the inverter input

* self-biased first stage
* The inverter is biased through its own feedback resistor, which holds the input near its
* trip point and cancels about half of its threshold offset. Only inp is used. Every div2
* output feeds the inp of exactly one lane, so the four outputs still see the same load,
* and inn is left open.
XRfp ap xp vss rppd w=0.4u l=15u b=0 $ 9.6 kohm, settles in about 2.4 ns with the 250 fF
XM1pn ap xp vss vss sg13_lv_nmos w=8u l=0.26u ng=4 $ long and wide for a small offset
XM1pp ap xp vdd vdd sg13_lv_pmos w=16u l=0.26u ng=8

* second stage
* A copy of the first inverter, so its threshold sits where the first one is biased.
XM2n c ap vss vss sg13_lv_nmos w=8u l=0.26u ng=4
XM2p c ap vdd vdd sg13_lv_pmos w=16u l=0.26u ng=8

* predriver
XM3n d c vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ fan-out of 4 into the driver
XM3p d c vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4

* driver
* The kit draws one length error for each instance, however many fingers it has, so the
* driver is drawn as two instances, which cuts that part of the lane skew by 1.4.
XM4na out d vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ balanced edges into 50 ohm and 150 fF
XM4nb out d vss vss sg13_lv_nmos w=5u l=0.13u ng=2
XM4pa out d vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
XM4pb out d vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4

.ends lanebuf
