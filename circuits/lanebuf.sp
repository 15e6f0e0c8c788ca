* lanebuf: CML to CMOS lane clock buffer with duty-cycle correction

.subckt lanebuf inp inn out vdd vss

* input coupling
XCp inp gp cap_cmim w=10u l=10u $ 150 fF, about twice the pair input it drives
XCn inn gn cap_cmim w=10u l=10u

* duty-cycle correction
* Each input gate is biased from the average of one output phase: gn from out and gp from
* its complement d. A duty above 50% raises gn and lowers gp, which delays the rising edge
* and advances the falling one. The same loop holds the gate common mode at vdd/2.
XRfo out fo vss rppd w=0.4u l=31u b=0 $ 20 kohm, 2 ns with the 96 fF
XCfo fo vss cap_cmim w=8u l=8u $ 96 fF
XRfd d fd vss rppd w=0.4u l=31u b=0
XCfd fd vss cap_cmim w=8u l=8u
XRgn fo gn vss rppd w=0.4u l=31u b=0 $ 20 kohm, keeps the 2.2 GHz input off the loop
XRgp fd gp vss rppd w=0.4u l=31u b=0

* self-biased complementary pair
* The gn side drives both tails, so the pair needs no bias current. Long devices of 2 um2
* and more keep its offset near 3 mV.
XM1n vb gn sn vss sg13_lv_nmos w=8u l=0.26u ng=4
XM1p vb gn sp vdd sg13_lv_pmos w=16u l=0.26u ng=8
XM2n a gp sn vss sg13_lv_nmos w=8u l=0.26u ng=4
XM2p a gp sp vdd sg13_lv_pmos w=16u l=0.26u ng=8
XMtn sn vb vss vss sg13_lv_nmos w=16u l=0.26u ng=8
XMtp sp vb vdd vdd sg13_lv_pmos w=32u l=0.26u ng=16

* inverter chain
* The kit draws one length error of about 2 nm for each instance, however many fingers it
* has, so every stage below is four instances in parallel to halve that part of the skew.
XM3na c a vss vss sg13_lv_nmos w=1u l=0.13u
XM3nb c a vss vss sg13_lv_nmos w=1u l=0.13u
XM3nc c a vss vss sg13_lv_nmos w=1u l=0.13u
XM3nd c a vss vss sg13_lv_nmos w=1u l=0.13u
XM3pa c a vdd vdd sg13_lv_pmos w=2u l=0.13u
XM3pb c a vdd vdd sg13_lv_pmos w=2u l=0.13u
XM3pc c a vdd vdd sg13_lv_pmos w=2u l=0.13u
XM3pd c a vdd vdd sg13_lv_pmos w=2u l=0.13u

* predriver
XM4na d c vss vss sg13_lv_nmos w=2u l=0.13u
XM4nb d c vss vss sg13_lv_nmos w=2u l=0.13u
XM4nc d c vss vss sg13_lv_nmos w=2u l=0.13u
XM4nd d c vss vss sg13_lv_nmos w=2u l=0.13u
XM4pa d c vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XM4pb d c vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XM4pc d c vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XM4pd d c vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* driver, balanced edges into 50 ohm and 150 fF
XM5na out d vss vss sg13_lv_nmos w=2.5u l=0.13u
XM5nb out d vss vss sg13_lv_nmos w=2.5u l=0.13u
XM5nc out d vss vss sg13_lv_nmos w=2.5u l=0.13u
XM5nd out d vss vss sg13_lv_nmos w=2.5u l=0.13u
XM5pa out d vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
XM5pb out d vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
XM5pc out d vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
XM5pd out d vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2

* wire estimates
Cwa a vss 2f
Cwd d vss 3f

.ends lanebuf
