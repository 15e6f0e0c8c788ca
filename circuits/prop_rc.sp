* prop_rc: divider to vdd/2 and capacitor on the proportional node
.subckt prop_rc vp vdd vss

* 15 kohm each side, 7.5 kohm Thevenin
XRU vdd vp vss rppd w=1u l=58.1u b=0 ; 15 kohm
XRD vp vss vss rppd w=1u l=58.1u b=0 ; 15 kohm

* The cap brings vp to 0.67 pF with the varactor pair (quiet tank), the pump,
* the ADC input (97 fF of filter cap, and 100 fF more while it tracks) and the
* wire, for a 5 ns time constant.
XC1 vp vss cap_cmim w=13.2u l=13.2u ; 263 fF

* wire estimate
CWV vp vss 10f

.ends prop_rc
