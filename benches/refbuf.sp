vestigespur refbuf testbench: 150 MHz reference through 50 ohm, loaded by the detector and the ADC

.param tper=6.6667n tedge=200p

* supplies
* The loads have their own supply, so ivdd is the buffer alone.
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* reference source, 0 to vdd with 200 ps edges
* The source sits at vdd/2 for the operating point, which leaves C1 charged as in
* steady state and puts the first stage at its trip point for the noise analysis.
Vref src 0 pwl(0 {vdd/2} 0.5n {vdd/2} 0.6n 0 1n 0 {1n+tedge} {vdd} {1n+tper/2} {vdd} {1n+tper/2+tedge} 0 {1n+tper} 0) r=1n ac 1
Rsrc src ref_in 50

Xrefbuf ref_in ref vdd 0 refbuf

* loads: the detector, and the ADC reference inverter with its wire (estimate)
Xpfd ref fb 0 up upb dn dnb vload 0 pfd
Vfb fb 0 0
* Start the detector cleared. Without a guess the operating point of its latches
* fails to converge at the slow corner at -40 C.
.nodeset v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.rstb)={vdd}
Xadc adcref ref vload 0 sg13g2_inv_1
Cadcw ref 0 10f

.control
set num_threads=1

* noise of the first stage at its self-biased trip point
op
let trip = v(xrefbuf.a)
set vtrip = "$&trip"
noise v(xrefbuf.a) Vref dec 20 10k 100G
setplot noise2
set vnoise = "$&onoise_total"

* edges, delay, duty and current
tran 2p 30n
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
meas tran t1 when v(ref_in)=0.5*vdd rise=1 td=13n
meas tran t2 when v(ref)=0.5*vdd rise=1 td=13n
meas tran t3 when v(ref)=0.5*vdd fall=1 td=13n
meas tran t4 when v(ref)=0.5*vdd rise=2 td=13n
let iavg = 0
meas tran iavg avg i(vdd) from=t2 to=t4

* edge slopes at 50 mV either side of each stage's crossing
let sa1 = -1
let sa2 = -1
let sb1 = -1
let sb2 = -1
let sc1 = -1
let sc2 = -1
let sr1 = -1
let sr2 = -1
let alo = $vtrip - 0.05
let ahi = $vtrip + 0.05
let vlo = 0.5*vdd - 0.05
let vhi = 0.5*vdd + 0.05
meas tran sa1 when v(xrefbuf.a)=ahi fall=1 td=13n
meas tran sa2 when v(xrefbuf.a)=alo fall=1 td=13n
meas tran sb1 when v(xrefbuf.b)=vlo rise=1 td=13n
meas tran sb2 when v(xrefbuf.b)=vhi rise=1 td=13n
meas tran sc1 when v(xrefbuf.c)=vhi fall=1 td=13n
meas tran sc2 when v(xrefbuf.c)=vlo fall=1 td=13n
meas tran sr1 when v(ref)=vlo rise=1 td=13n
meas tran sr2 when v(ref)=vhi rise=1 td=13n

if t1 > 0 and t2 > 0 and t3 > 0 and t4 > t2 and sa2 > sa1 and sb2 > sb1 and sc2 > sc1 and sr2 > sr1
  let delay_ps = (t2 - t1)*1e12
  let duty_pct = 100*(t3 - t2)/(t4 - t2)
  let ivdd_ma = -iavg*1e3
  * Added jitter is estimated as noise over slope, summed in power over the four
  * stages. The first stage's output noise comes from .noise at its trip point,
  * 10 kHz to 100 GHz. Each later stage is given that same noise, which bounds
  * its own because it is wider and drives more capacitance.
  let slope_a = 0.1/(sa2 - sa1)
  let slope_b = 0.1/(sb2 - sb1)
  let slope_c = 0.1/(sc2 - sc1)
  let slope_r = 0.1/(sr2 - sr1)
  let jitter_fs = 1e15*$vnoise*sqrt(1/slope_a^2 + 1/slope_b^2 + 1/slope_c^2 + 1/slope_r^2)
  echo "delay_ps = $&delay_ps"
  echo "duty_pct = $&duty_pct"
  echo "jitter_fs = $&jitter_fs"
  echo "ivdd_ma = $&ivdd_ma"
else
  echo "refbuf: a measurement failed"
end
.endc

.end
