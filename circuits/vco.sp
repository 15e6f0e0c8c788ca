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

* tail mirror, 120 times ibias with the loop idle
* The tail has its own diode MBT, fed from the PMOS bias, so that the current the
* detector draws through RF does not move ibias and the threshold with it. RF
* and the gate capacitance filter the bias noise.
XMB ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ; 0.5 um for flicker
XMPT nt pb vdd vdd sg13_lv_pmos w=4u l=0.5u
XMBT nt nt vss vss sg13_lv_nmos w=2u l=0.5u
XRF nt vt vss rppd w=0.5u l=9.5u b=0 ; 5 kohm
XCF vt vss cap_cmim w=13u l=13u ; 0.25 pF beside 1 pF of tail gate
XMT tail vt vss vss sg13_lv_nmos w=2u l=0.5u m=120 ; 6 mA

* amplitude detector
* The tank is AC-coupled onto the PMOS pair MDP and MDN, whose gates sit vth
* above the gate of MR. A trough that takes a detector gate below MR steers the
* 200 uA of MPS into MN1, and MN2 pulls vt down. The regulated single-ended
* swing is therefore about vth over the coupling ratio, whatever vdd is.
XCDP outp gp cap_cmim w=5u l=5u ; 40 fF against 8 fF of detector gate
XCDN outn gn cap_cmim w=5u l=5u
XRGP vdet gp vss rppd w=0.5u l=38u b=0 ; 20 kohm, corner near 200 MHz
XRGN vdet gn vss rppd w=0.5u l=38u b=0
XMDP md gp sp sp sg13_lv_pmos w=8u l=0.13u
XMDN md gn sp sp sg13_lv_pmos w=8u l=0.13u
XMR vss vref sp sp sg13_lv_pmos w=16u l=0.13u
XMN1 md md vss vss sg13_lv_nmos w=2u l=0.5u m=2
XMN2 vt md vss vss sg13_lv_nmos w=2u l=0.5u m=8 ; loop gain, settles within 2 ns

* detector current, 200 uA
XMNB pb ibias vss vss sg13_lv_nmos w=2u l=0.5u m=4
XMPB pb pb vdd vdd sg13_lv_pmos w=4u l=0.5u m=4
XMPS sp pb vdd vdd sg13_lv_pmos w=4u l=0.5u m=4

* threshold string, 25 uA
XRS1 vdd vdet vss rppd w=0.5u l=19u b=0 ; 10 kohm, vdet near 0.95 V
XRS2 vdet vref vss rppd w=0.5u l=43u b=0 ; 22.4 kohm, vth of 0.56 V
XMTH vref ibias vss vss sg13_lv_nmos w=1u l=0.5u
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
