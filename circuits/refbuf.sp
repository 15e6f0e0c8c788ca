* refbuf: AC-coupled, self-biased inverter chain for the 150 MHz reference
.subckt refbuf ref_in ref vdd vss

* coupling and self bias
* R1 C1 is about 19 ns. Below about 8 ns, x droops back across the trip point
* within a half period of the 150 MHz input.
XC1 ref_in x cap_cmim w=20u l=20u ; 0.6 pF, thirty times the gate load on x
XR1 x a vss rppd w=0.5u l=60u b=0 ; 31 kohm

* inverter chain, ratio 2 for a trip point near vdd/2
XP1 a x vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; small, so the input sees little load
XN1 a x vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XP2 b a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; taper of 2
XN2 b a vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XP3 c b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; taper of 2
XN3 c b vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XP4 ref c vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; drives about 50 fF
XN4 ref c vss vss sg13_lv_nmos w=8u l=0.13u ng=2

* wire estimates
CWX x vss 5f
CWR ref vss 30f

.ends refbuf
