* vco: NMOS cross-coupled LC oscillator with coarse, fine and varactor tuning
.subckt vco outp outn vp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 ibias vdd vss

* tank
Xcoil outp outn vdd vss coil
Xcoarse outp outn c0 c1 c2 c3 c4 vdd vss coarse_bank
Xfine outp outn f0 f1 f2 f3 f4 f5 f6 f7 vdd vss fine_bank
Xvar outp outn vp vdd vss varactor

* cross-coupled pair
XM1 outp outn tail vss sg13_lv_nmos w=100u l=0.13u ng=25 ; start-up gain above 3 at slow with every coarse cap on
XM2 outn outp tail vss sg13_lv_nmos w=100u l=0.13u ng=25

* tail, 80 times ibias
* Short, narrow mirror devices keep the gate node fast. A large gate capacitance
* picks up the tail ripple through Cgd and lets the current drift for tens of ns.
XMB ibias ibias vss vss sg13_lv_nmos w=1u l=0.25u
XMT tail ibias vss vss sg13_lv_nmos w=1u l=0.25u m=80 ; 4 mA

* wire estimates
CWP outp vss 8f
CWN outn vss 8f
CWT tail vss 5f

.ends vco
