* coil: differential inductor with centre tap, lumped pi model
.subckt coil a b ct vss

* 2.84 nH end to end, Q of 10 at 4.46 GHz from the series loss alone
L1 a ma 1.42n
R1 ma ct 3.979
L2 b mb 1.42n
R2 mb ct 3.979

* winding to substrate
C1 a vss 20f
C2 b vss 20f

.ends coil
