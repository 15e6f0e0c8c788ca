* strongarm: dynamic comparator, outputs precharged high while clk is low
.subckt strongarm inp inn clk outp outn vdd vss

* tail and input pair
XM0 tail clk vss vss sg13_lv_nmos w=2.75u l=0.13u ng=2 ; small, for a slower kick and a longer integration
XM1 xp inp tail vss sg13_lv_nmos w=24u l=0.5u ng=12 ; size set by offset and noise
XM2 xn inn tail vss sg13_lv_nmos w=24u l=0.5u ng=12

* regenerative latch
XM3 outp outn xp vss sg13_lv_nmos w=2u l=0.26u ng=2
XM4 outn outp xn vss sg13_lv_nmos w=2u l=0.26u ng=2
XM5 outp outn vdd vdd sg13_lv_pmos w=2u l=0.26u ng=2
XM6 outn outp vdd vdd sg13_lv_pmos w=2u l=0.26u ng=2

* precharge
XM7 xp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM8 xn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM9 outp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM10 outn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* The tail is precharged too, so that the input pair is off between decisions.
* Left floating, the tail settles near the higher input less a threshold and
* the input gate charge then depends on the last comparison.
XM11 tail clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* wire estimates
C1 outp vss 2f
C2 outn vss 2f
.ends
