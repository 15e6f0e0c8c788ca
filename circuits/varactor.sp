* varactor: MOS varactor pair, gates on the tank and channels on vp
.subckt varactor tp tn vp vdd vss

* The gates sit at the tank common mode (vdd), so vp from 0.3 to 0.9 V walks the
* channel through its threshold and a higher vp lowers the capacitance.
XVP vp tp vp vss sg13_lv_nmos w=2.9u l=0.5u ng=8 rfmode=1 ; Kvp near 100 MHz/V at vp = 0.6 V
XVN vp tn vp vss sg13_lv_nmos w=2.9u l=0.5u ng=8 rfmode=1

.ends varactor
