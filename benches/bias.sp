bias: start-up from a supply ramp, output currents, references
* The loads are NMOS diodes of several sizes so that the outputs sit between
* 0.4 and 0.7 V, like the consumers' own diodes.

Vdd vdd 0 pwl(0 0 1u {vdd})

Xbias vbg vref ib_cp ib_dtc ib_vco ib_div2 ib_mmd ib_lane0 ib_lane1 ib_lane2 ib_lane3 ib_adc vdd 0 bias

* consumer diodes
Vs0 ib_cp d0 0
Vs1 ib_dtc d1 0
Vs2 ib_vco d2 0
Vs3 ib_div2 d3 0
Vs4 ib_mmd d4 0
Vs5 ib_lane0 d5 0
Vs6 ib_lane1 d6 0
Vs7 ib_lane2 d7 0
Vs8 ib_lane3 d8 0
Vs9 ib_adc d9 0
XD0 d0 d0 0 0 sg13_lv_nmos w=2u l=1u ng=1
XD1 d1 d1 0 0 sg13_lv_nmos w=12u l=0.5u ng=2
XD2 d2 d2 0 0 sg13_lv_nmos w=4u l=1u ng=1
XD3 d3 d3 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
XD4 d4 d4 0 0 sg13_lv_nmos w=3u l=1u ng=1
XD5 d5 d5 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XD6 d6 d6 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XD7 d7 d7 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XD8 d8 d8 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XD9 d9 d9 0 0 sg13_lv_nmos w=8u l=1u ng=2

.control
set num_threads=1
tran 2n 4u

* settled values over the last 0.5 us
meas tran i_cp avg i(vs0) from=3.5u to=4u
meas tran i_dtc avg i(vs1) from=3.5u to=4u
meas tran i_vco avg i(vs2) from=3.5u to=4u
meas tran i_div2 avg i(vs3) from=3.5u to=4u
meas tran i_mmd avg i(vs4) from=3.5u to=4u
meas tran i_lane0 avg i(vs5) from=3.5u to=4u
meas tran i_lane1 avg i(vs6) from=3.5u to=4u
meas tran i_lane2 avg i(vs7) from=3.5u to=4u
meas tran i_lane3 avg i(vs8) from=3.5u to=4u
meas tran i_adc avg i(vs9) from=3.5u to=4u
meas tran vbg_end avg v(vbg) from=3.5u to=4u
meas tran vref_end avg v(vref) from=3.5u to=4u
meas tran ivdd avg i(vdd) from=3.5u to=4u

let currents = vector(10)
let currents[0] = i_cp
let currents[1] = i_dtc
let currents[2] = i_vco
let currents[3] = i_div2
let currents[4] = i_mmd
let currents[5] = i_lane0
let currents[6] = i_lane1
let currents[7] = i_lane2
let currents[8] = i_lane3
let currents[9] = i_adc
let mean_current = mean(currents)
let i_spread_pct = 100 * vecmax(abs(currents - mean_current)) / mean_current
let i_cp_ua = 1e6 * i_cp
let i_dtc_ua = 1e6 * i_dtc
let i_vco_ua = 1e6 * i_vco
let i_div2_ua = 1e6 * i_div2
let i_mmd_ua = 1e6 * i_mmd
let i_lane0_ua = 1e6 * i_lane0
let i_adc_ua = 1e6 * i_adc
let vbg_v = vbg_end
let vref_v = vref_end
let ivdd_ma = -1e3 * ivdd
let startup_ok = 0
if (vecmin(currents) > 40e-6) & (vecmax(currents) < 60e-6) & (vbg_v > 0.2)
  let startup_ok = 1
end
print i_cp_ua i_dtc_ua i_vco_ua i_div2_ua i_mmd_ua i_lane0_ua i_adc_ua
print i_spread_pct vbg_v vref_v ivdd_ma startup_ok
.endc
.end
