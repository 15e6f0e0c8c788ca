adc: conversion error and sampling instant

.param per=6.6667n

Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}

Xbias vbg vref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ibias vdd 0 bias

* other bias consumers
XL0 ib0 ib0 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL1 ib1 ib1 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL2 ib2 ib2 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL3 ib3 ib3 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL4 ib4 ib4 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL5 ib5 ib5 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL6 ib6 ib6 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL7 ib7 ib7 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
XL8 ib8 ib8 0 0 sg13_lv_nmos w=6u l=0.5u ng=2

* reference clock
Vref_in ref_src 0 pulse(0 {vdd} 0.5n 200p 200p {per/2-200p} {per})
Rref ref_src ref 50

* proportional node, 7.5 kohm Thevenin and the rest of its capacitance
Vvp vp_src 0 pwl(
+ 0.0000n {vdd/2-0.040} 16.8334n {vdd/2-0.040} 17.0334n {vdd/2-0.040} 76.8337n {vdd/2-0.040}
+ 77.0337n {vdd/2-0.029} 136.8340n {vdd/2-0.029} 137.0340n {vdd/2-0.018} 196.8343n {vdd/2-0.018}
+ 197.0343n {vdd/2-0.007} 256.8346n {vdd/2-0.007} 257.0346n {vdd/2+0.000} 316.8349n {vdd/2+0.000}
+ 317.0349n {vdd/2+0.009} 376.8352n {vdd/2+0.009} 377.0352n {vdd/2+0.020} 436.8355n {vdd/2+0.020}
+ 437.0355n {vdd/2+0.028} 496.8358n {vdd/2+0.028} 497.0358n {vdd/2+0.040})
Rvp vp_src vp 7.5k
Cvp vp 0 0.6p

* logic outputs, each through a gate
* The first conversion only sets up the held nodes and is not checked. Each
* conversion tracks with word 31, keeps 31 for the MSB comparison and
* then steps through six words around the expected code.
Vsample sample_n 0 pwl(
+ 0.0000n {vdd} 7.4667n {vdd} 7.5167n 0 14.1334n 0 14.1834n {vdd} 67.4670n {vdd}
+ 67.5170n 0 74.1337n 0 74.1837n {vdd} 127.4673n {vdd} 127.5173n 0 134.1340n 0
+ 134.1840n {vdd} 187.4676n {vdd} 187.5176n 0 194.1343n 0 194.1843n {vdd} 247.4679n {vdd}
+ 247.5179n 0 254.1346n 0 254.1846n {vdd} 307.4682n {vdd} 307.5182n 0 314.1349n 0
+ 314.1849n {vdd} 367.4685n {vdd} 367.5185n 0 374.1352n 0 374.1852n {vdd} 427.4688n {vdd}
+ 427.5188n 0 434.1355n 0 434.1855n {vdd} 487.4691n {vdd} 487.5191n 0 494.1358n 0
+ 494.1858n {vdd} 547.4694n {vdd} 547.5194n 0 554.1361n 0 554.1861n {vdd})
Vd0 d0_n 0 pwl(
+ 0.0000n 0 27.4668n 0 27.5168n {vdd} 34.1335n {vdd} 34.1835n 0 40.8002n 0 40.8502n {vdd}
+ 47.4669n {vdd} 47.5169n 0 54.1336n 0 54.1836n {vdd} 60.8003n {vdd} 60.8503n 0 87.4671n 0
+ 87.5171n {vdd} 94.1338n {vdd} 94.1838n 0 100.8005n 0 100.8505n {vdd} 107.4672n {vdd}
+ 107.5172n 0 114.1339n 0 114.1839n {vdd} 120.8006n {vdd} 120.8506n 0 147.4674n 0
+ 147.5174n {vdd} 154.1341n {vdd} 154.1841n 0 160.8008n 0 160.8508n {vdd} 167.4675n {vdd}
+ 167.5175n 0 174.1342n 0 174.1842n {vdd} 180.8009n {vdd} 180.8509n 0 214.1344n 0
+ 214.1844n {vdd} 220.8011n {vdd} 220.8511n 0 227.4678n 0 227.5178n {vdd} 234.1345n {vdd}
+ 234.1845n 0 240.8012n 0 240.8512n {vdd} 247.4679n {vdd} 247.5179n 0 267.4680n 0
+ 267.5180n {vdd} 274.1347n {vdd} 274.1847n 0 280.8014n 0 280.8514n {vdd} 287.4681n {vdd}
+ 287.5181n 0 294.1348n 0 294.1848n {vdd} 300.8015n {vdd} 300.8515n 0 334.1350n 0
+ 334.1850n {vdd} 340.8017n {vdd} 340.8517n 0 347.4684n 0 347.5184n {vdd} 354.1351n {vdd}
+ 354.1851n 0 360.8018n 0 360.8518n {vdd} 367.4685n {vdd} 367.5185n 0 387.4686n 0
+ 387.5186n {vdd} 394.1353n {vdd} 394.1853n 0 400.8020n 0 400.8520n {vdd} 407.4687n {vdd}
+ 407.5187n 0 414.1354n 0 414.1854n {vdd} 420.8021n {vdd} 420.8521n 0 454.1356n 0
+ 454.1856n {vdd} 460.8023n {vdd} 460.8523n 0 467.4690n 0 467.5190n {vdd} 474.1357n {vdd}
+ 474.1857n 0 480.8024n 0 480.8524n {vdd} 487.4691n {vdd} 487.5191n 0 514.1359n 0
+ 514.1859n {vdd} 520.8026n {vdd} 520.8526n 0 527.4693n 0 527.5193n {vdd} 534.1360n {vdd}
+ 534.1860n 0 540.8027n 0 540.8527n {vdd} 547.4694n {vdd} 547.5194n 0 574.1362n 0
+ 574.1862n {vdd} 580.8029n {vdd} 580.8529n 0 587.4696n 0 587.5196n {vdd} 594.1363n {vdd}
+ 594.1863n 0 600.8030n 0 600.8530n {vdd} 607.4697n {vdd} 607.5197n 0)
Vd1 d1_n 0 pwl(
+ 0.0000n 0 27.4668n 0 27.5168n {vdd} 40.8002n {vdd} 40.8502n 0 54.1336n 0 54.1836n {vdd}
+ 67.4670n {vdd} 67.5170n 0 87.4671n 0 87.5171n {vdd} 100.8005n {vdd} 100.8505n 0
+ 114.1339n 0 114.1839n {vdd} 127.4673n {vdd} 127.5173n 0 147.4674n 0 147.5174n {vdd}
+ 160.8008n {vdd} 160.8508n 0 174.1342n 0 174.1842n {vdd} 187.4676n {vdd} 187.5176n 0
+ 214.1344n 0 214.1844n {vdd} 227.4678n {vdd} 227.5178n 0 240.8012n 0 240.8512n {vdd}
+ 247.4679n {vdd} 247.5179n 0 280.8014n 0 280.8514n {vdd} 294.1348n {vdd} 294.1848n 0
+ 327.4683n 0 327.5183n {vdd} 334.1350n {vdd} 334.1850n 0 347.4684n 0 347.5184n {vdd}
+ 360.8018n {vdd} 360.8518n 0 400.8020n 0 400.8520n {vdd} 414.1354n {vdd} 414.1854n 0
+ 447.4689n 0 447.5189n {vdd} 454.1356n {vdd} 454.1856n 0 467.4690n 0 467.5190n {vdd}
+ 480.8024n {vdd} 480.8524n 0 507.4692n 0 507.5192n {vdd} 514.1359n {vdd} 514.1859n 0
+ 527.4693n 0 527.5193n {vdd} 540.8027n {vdd} 540.8527n 0 567.4695n 0 567.5195n {vdd}
+ 574.1362n {vdd} 574.1862n 0 587.4696n 0 587.5196n {vdd} 600.8030n {vdd} 600.8530n 0)
Vd2 d2_n 0 pwl(
+ 0.0000n 0 27.4668n 0 27.5168n {vdd} 54.1336n {vdd} 54.1836n 0 87.4671n 0 87.5171n {vdd}
+ 114.1339n {vdd} 114.1839n 0 147.4674n 0 147.5174n {vdd} 174.1342n {vdd} 174.1842n 0
+ 207.4677n 0 207.5177n {vdd} 214.1344n {vdd} 214.1844n 0 240.8012n 0 240.8512n {vdd}
+ 247.4679n {vdd} 247.5179n 0 280.8014n 0 280.8514n {vdd} 307.4682n {vdd} 307.5182n 0
+ 347.4684n 0 347.5184n {vdd} 367.4685n {vdd} 367.5185n 0 400.8020n 0 400.8520n {vdd}
+ 427.4688n {vdd} 427.5188n 0 447.4689n 0 447.5189n {vdd} 467.4690n {vdd} 467.5190n 0
+ 507.4692n 0 507.5192n {vdd} 527.4693n {vdd} 527.5193n 0 567.4695n 0 567.5195n {vdd}
+ 587.4696n {vdd} 587.5196n 0)
Vd3 d3_n 0 pwl(
+ 0.0000n 0 27.4668n 0 27.5168n {vdd} 67.4670n {vdd} 67.5170n 0 87.4671n 0 87.5171n {vdd}
+ 127.4673n {vdd} 127.5173n 0 147.4674n 0 147.5174n {vdd} 187.4676n {vdd} 187.5176n 0
+ 240.8012n 0 240.8512n {vdd} 247.4679n {vdd} 247.5179n 0 267.4680n 0 267.5180n {vdd}
+ 280.8014n {vdd} 280.8514n 0 347.4684n 0 347.5184n {vdd} 367.4685n {vdd} 367.5185n 0
+ 387.4686n 0 387.5186n {vdd} 400.8020n {vdd} 400.8520n 0 447.4689n 0 447.5189n {vdd}
+ 487.4691n {vdd} 487.5191n 0)
Vd4 d4_n 0 pwl(
+ 0.0000n 0 27.4668n 0 27.5168n {vdd} 67.4670n {vdd} 67.5170n 0 87.4671n 0 87.5171n {vdd}
+ 127.4673n {vdd} 127.5173n 0 147.4674n 0 147.5174n {vdd} 187.4676n {vdd} 187.5176n 0
+ 207.4677n 0 207.5177n {vdd} 240.8012n {vdd} 240.8512n 0 347.4684n 0 347.5184n {vdd}
+ 367.4685n {vdd} 367.5185n 0 387.4686n 0 387.5186n {vdd} 427.4688n {vdd} 427.5188n 0)
Vd5 d5_n 0 pwl(
+ 0.0000n {vdd} 347.4684n {vdd} 347.5184n 0 367.4685n 0 367.5185n {vdd} 387.4686n {vdd}
+ 387.5186n 0 427.4688n 0 427.5188n {vdd} 447.4689n {vdd} 447.5189n 0 487.4691n 0
+ 487.5191n {vdd} 507.4692n {vdd} 507.5192n 0 547.4694n 0 547.5194n {vdd} 567.4695n {vdd}
+ 567.5195n 0 607.4697n 0 607.5197n {vdd})
XIs sample sample_n vdig 0 sg13g2_inv_1
XI0 d0 d0_n vdig 0 sg13g2_inv_1
XI1 d1 d1_n vdig 0 sg13g2_inv_1
XI2 d2 d2_n vdig 0 sg13g2_inv_1
XI3 d3 d3_n vdig 0 sg13g2_inv_1
XI4 d4 d4_n vdig 0 sg13g2_inv_1
XI5 d5 d5_n vdig 0 sg13g2_inv_1
Ccmp cmp 0 2f

Xadc vp vref ref sample d0 d1 d2 d3 d4 d5 cmp ibias vdd 0 sar_adc

.nodeset v(cmp)=0 v(xadc.cmpb)={vdd}
.csparam vddc={vdd}
.csparam perc={per}

.control
set num_threads=1
tran 20p 614.8n
let half = vddc / 2

* sampling instant of the first conversion
meas tran t_edge when v(ref)=$&half rise=1 td=12.833n
meas tran t_open when v(xadc.trk)=$&half fall=1 td=12.833n
let sample_delay_ns = 1e9 * (t_open - t_edge)

meas tran idd avg i(vdd) from=7.167n to=613.836n
let ivdd_ma = -1e3 * idd
print sample_delay_ns ivdd_ma

* codes, each the lowest word tried plus the comparisons that found vp above
linearize v(cmp)
compose ideal values 0 0 3 14 25 32 41 52 60 63
compose lowest values 0 0 0 11 22 29 38 49 57 57
let worst = 0
let j = 1
while j < 10
  let base = 1 + 9 * j
  let tmsb = 0.5000e-9 + (base + 3) * perc - 0.1n
  let msb = v(cmp)[floor(tmsb / 20p)] gt vddc / 2
  let ones = 0
  let k = 0
  while k < 6
    let tread = 0.5000e-9 + (base + 4 + k) * perc - 0.1n
    if v(cmp)[floor(tread / 20p)] > vddc / 2
      let ones = ones + 1
    end
    let k = k + 1
  end
  let expected = ideal[j]
  let code = lowest[j] + ones
  let err = abs(code - expected)
  let wrong_msb = abs(msb - (code gt 31)) * (abs(code - 31.5) gt 2)
  if wrong_msb > 0.5
    let err = 32
  end
  if err > worst
    let worst = err
  end
  echo "conversion $&j: code $&code, expected $&expected"
  let j = j + 1
end
let code_err_lsb = worst
print code_err_lsb

.endc
.end
