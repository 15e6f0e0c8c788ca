* Multi-modulus divider, 29 to 31: one CML 2/3 cell and three TSPC 2/3 cells
.subckt mmd inp inn p0 p1 p2 p3 div ibias vdd vss

* Modulus 16 + p. div is the modulus output of the last cell, high for 8 to 12 input periods.
* The modulus launched after div edge k sets the count from edge k to edge k+1.
* p0 and p1 are read about 10 input periods after the div rising edge. At tt and 4.46 GHz a p change 2.2 ns after the edge still set its own cycle and one at 2.7 ns came a cycle late.
* So between 29 and 31 p may change from 18 input periods before to 10 after the div rising edge (about 2 ns at the slow corner, where the divider is slower).
* p3 is read about 4 input periods after the edge, so a p3 or p2 change must settle within that.

XC0 inp inn p0 mod1 ck1 ibias vdd vss mmd_cml
XC1 ck1 p1 mod2 mod1 ck2 vdd vss mmd_tspc
XC2 ck2 p2 mod3 mod2 ck3 vdd vss mmd_tspc
XC3 ck3 p3 vdd mod3 ck4 vdd vss mmd_tspc

* output buffer
XB1 divb mod3 vdd vss sg13g2_inv_1
XB2 div divb vdd vss sg13g2_inv_4

* wire estimates
CW1 ck1 vss 5f
CW2 ck2 vss 4f
CW3 ck3 vss 4f
CW4 mod1 vss 4f
CW5 mod2 vss 4f
CW6 mod3 vss 4f
CW7 ck4 vss 1f
CW8 div vss 5f
.ends
