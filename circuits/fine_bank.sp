* fine_bank: 8-bit binary bank of switched MOS capacitors
.subckt fine_bank tp tn f0 f1 f2 f3 f4 f5 f6 f7 vlow vdd vss

* Each unit is a small NMOS with its gate on the tank and source and drain tied to
* a drive node d. The bit inverts onto d, so a set bit pulls d low, inverts the
* channel and adds capacitance. The two sides share d, which is a differential
* virtual ground, so the inverter's resistance does not load the tank.
* The inverters pull d down to vlow (0.25 V), not to 0 V, to keep the gate of a
* set unit within 1.65 V of its channel at the tank's peak.

* bit 0, weight 1
XUP0 d0 tp d0 vss sg13_lv_nmos w=0.15u l=0.165u m=1 ; about 0.17 fF a side switched, 0.45 MHz at mid band
XUN0 d0 tn d0 vss sg13_lv_nmos w=0.15u l=0.165u m=1
XIP0 d0 f0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XIN0 d0 f0 vlow vss sg13_lv_nmos w=0.15u l=0.13u

* bit 1, weight 2
XUP1 d1 tp d1 vss sg13_lv_nmos w=0.15u l=0.165u m=2
XUN1 d1 tn d1 vss sg13_lv_nmos w=0.15u l=0.165u m=2
XIP1 d1 f1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XIN1 d1 f1 vlow vss sg13_lv_nmos w=0.15u l=0.13u

* bit 2, weight 4
XUP2 d2 tp d2 vss sg13_lv_nmos w=0.15u l=0.165u m=4
XUN2 d2 tn d2 vss sg13_lv_nmos w=0.15u l=0.165u m=4
XIP2 d2 f2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XIN2 d2 f2 vlow vss sg13_lv_nmos w=0.15u l=0.13u

* bit 3, weight 8
XUP3 d3 tp d3 vss sg13_lv_nmos w=0.15u l=0.165u m=8
XUN3 d3 tn d3 vss sg13_lv_nmos w=0.15u l=0.165u m=8
XIP3 d3 f3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XIN3 d3 f3 vlow vss sg13_lv_nmos w=0.15u l=0.13u

* bit 4, weight 16
XUP4 d4 tp d4 vss sg13_lv_nmos w=0.15u l=0.165u m=16
XUN4 d4 tn d4 vss sg13_lv_nmos w=0.15u l=0.165u m=16
XIP4 d4 f4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=2 ; drivers scale from bit 4 up, so d settles within 0.1 ns
XIN4 d4 f4 vlow vss sg13_lv_nmos w=0.15u l=0.13u m=2

* bit 5, weight 32
XUP5 d5 tp d5 vss sg13_lv_nmos w=0.15u l=0.165u m=32
XUN5 d5 tn d5 vss sg13_lv_nmos w=0.15u l=0.165u m=32
XIP5 d5 f5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=4
XIN5 d5 f5 vlow vss sg13_lv_nmos w=0.15u l=0.13u m=4

* bit 6, weight 64
XUP6 d6 tp d6 vss sg13_lv_nmos w=0.15u l=0.165u m=64
XUN6 d6 tn d6 vss sg13_lv_nmos w=0.15u l=0.165u m=64
XIP6 d6 f6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=8
XIN6 d6 f6 vlow vss sg13_lv_nmos w=0.15u l=0.13u m=8

* bit 7, weight 128
XUP7 d7 tp d7 vss sg13_lv_nmos w=0.15u l=0.165u m=128
XUN7 d7 tn d7 vss sg13_lv_nmos w=0.15u l=0.165u m=128
XIP7 d7 f7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=16
XIN7 d7 f7 vlow vss sg13_lv_nmos w=0.15u l=0.13u m=16

.ends fine_bank
