* vco: NMOS cross-coupled LC oscillator with an amplitude loop
.subckt vco outp outn vp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 ibias vdd vss

* tank
Xcoil outp outn vdd vss coil
Xcoarse outp outn c0 c1 c2 c3 c4 vlow vdd vss coarse_bank
Xfine outp outn f0 f1 f2 f3 f4 f5 f6 f7 vlow vdd vss fine_bank
Xvar outp outn vp vdd vss varactor

* cross-coupled pair
XM1 outp outn tail vss sg13_lv_nmos w=100u l=0.13u ng=25 ; start-up gain above 3 at slow with every coarse cap on
XM2 outn outp tail vss sg13_lv_nmos w=100u l=0.13u ng=25

* bias currents from ibias
XMB ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u
XMNB pb ibias vss vss sg13_lv_nmos w=2u l=0.5u m=4
XMPB pb pb vdd vdd sg13_lv_pmos w=4u l=0.5u m=4 ; 200 uA
XMPS sp pb vdd vdd sg13_lv_pmos w=4u l=0.5u m=4

* tail, about 7 mA with the loop idle
* The tail path takes its current from pb through a 330 kHz filter, so the bias
* block and the first mirrors add little above 1 MHz. MPT and MBT are long for
* flicker. MBT is narrower than 120 tail units because its length differs.
XRPF pb pf vss rppd w=0.5u l=385u b=0 ; 200 kohm
XCPF pf vdd cap_cmim w=40u l=40u ; 2.4 pF
XMPT nt pf vdd vdd sg13_lv_pmos w=12u l=2u ; 37.5 uA
XMBT nt nt vss vss sg13_lv_nmos w=5.2u l=2u
XRF nt vt vss rppd w=0.5u l=4.8u b=0 ; 2.5 kohm
XCF vt vss cap_cmim w=13u l=13u ; 0.25 pF beside 1 pF of tail gate
XMT tail vt vss vss sg13_lv_nmos w=2u l=0.5u m=120

* amplitude loop
* The tank is AC-coupled onto the PMOS pair MDP and MDN, whose gates sit vth
* above the gate of MR. A trough that takes a detector gate towards vref steers
* the 200 uA of MPS into MN1, and MN2 pulls vt down against MPU. The single-ended
* peak settles near 0.5 V whatever vdd is. MPU adds 12.5 uA that the detector must
* cancel, which keeps the detector out of deep subthreshold and its gain up at
* the slow corner.
XMPU vt pf vdd vdd sg13_lv_pmos w=4u l=2u ; 12.5 uA
XCDP outp gp cap_cmim w=5u l=5u ; 40 fF against 8 fF of detector gate
XCDN outn gn cap_cmim w=5u l=5u
XRGP vdet gp vss rppd w=0.5u l=38u b=0 ; 20 kohm, corner near 200 MHz
XRGN vdet gn vss rppd w=0.5u l=38u b=0
XMDP md gp sp sp sg13_lv_pmos w=8u l=0.13u
XMDN md gn sp sp sg13_lv_pmos w=8u l=0.13u
XMR vss vref sp sp sg13_lv_pmos w=16u l=0.13u
XMN1 md md vss vss sg13_lv_nmos w=1u l=0.25u m=2 ; small, so md stays well above the loop crossover
XMN2 vt md vss vss sg13_lv_nmos w=1u l=0.25u m=8

* threshold string, 25 uA
XMTH vref ibias vss vss sg13_lv_nmos w=1u l=0.5u
XRS1 vdd vdet vss rppd w=0.5u l=19u b=0 ; 10 kohm, vdet near 0.95 V
XRS2 vdet vref vss rppd w=0.5u l=38u b=0 ; 20 kohm, vth of 0.5 V
XCS1 vref vss cap_cmim w=10u l=10u
XCS2 vdet vref cap_cmim w=10u l=10u

* low rail for the bank drivers, 0.21 vdd
XRL1 vdd vlow vss rppd w=0.5u l=183u b=0 ; 95 kohm
XRL2 vlow vss vss rppd w=0.5u l=48u b=0 ; 25 kohm
XCL vlow vss cap_cmim w=30u l=30u ; 1.4 pF

* wire estimates
CWP outp vss 8f
CWN outn vss 8f
CWT tail vss 5f
CWV vt vss 3f

.ends vco
