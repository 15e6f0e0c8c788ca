* coil: differential inductor with centre tap, lumped pi model
.subckt coil a b ct vss

* 2.84 nH end to end, Q of 10 at 4.46 GHz and 27 C from the series loss alone
* The loss follows the top metal (aluminium) at 3.53e-3 per K, the value of the
* kit's parasitic metal resistor, so Q is 7.4 at 125 C and 13 at -40 C.
L1 a ma 1.42n
R1 ma ct 3.979 tc1=3.53e-3
L2 b mb 1.42n
R2 mb ct 3.979 tc1=3.53e-3

* winding to substrate
C1 a vss 20f
C2 b vss 20f

.ends coil
