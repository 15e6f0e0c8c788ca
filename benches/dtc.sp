DTC delay over every code and over code sequences, driven by a divider TSPC cell and loaded by the detector flip-flop

* supplies, each block on its own source
Vdd vdd 0 {vdd}
Vdtc vdd_dtc 0 {vdd}
Vbias vdd_bias 0 {vdd}

* bias block, the DTC takes ib_dtc
Xbias vbg vref ib_cp ibias ib_vco ib_div2 ib_mmd ib_lane0 ib_lane1 ib_lane2 ib_lane3 ib_adc
+ vdd_bias 0 bias

* last divider cell, dividing by 2
* The sweep clocks it at 1 GHz, so that a cell which wakes up in the other state still gives an edge within 1 ns.
* The sequence run clocks it at 300 MHz, for one input edge every reference period.
Vclk clk_src 0 pulse(0 {vdd} 100p 60p 60p 440p 1n)
Rclk clk_src clk 50
Xdiv clk 0 0 modout div vdd 0 mmd_tspc

* code inputs
* Each bit is a swept level in series with a sequence source. The sequence sources stay at 0 until 16.9 ns, after
* the end of every sweep run, and then change the code 3.5 ns after each input edge, well after the output pulse.
Vd0 d0 seq0 0
Vd1 d1 seq1 0
Vd2 d2 seq2 0
Vd3 d3 seq3 0
Vd4 d4 seq4 0
Vd5 d5 seq5 0
Vd6 d6 seq6 0
Vd7 d7 seq7 0

* code sequence, edge n of the sequence run taking code n of the list in the control block
* The list is three edges of code 0, codes 255 and 0 four times in turn, and 24 codes drawn with Python's
* random.Random(2026).
Vseq0 seq0 0 pwl(0.000n 0 16.933n 0 16.993n {vdd} 23.600n {vdd} 23.660n 0 30.266n 0 30.326n {vdd}
+ 36.933n {vdd} 36.993n 0 43.600n 0 43.660n {vdd} 50.266n {vdd} 50.326n 0 56.933n 0 56.993n {vdd}
+ 63.599n {vdd} 63.659n 0 76.933n 0 76.993n {vdd} 83.599n {vdd} 83.659n 0 96.932n 0 96.992n {vdd}
+ 116.932n {vdd} 116.992n 0 123.599n 0 123.659n {vdd} 136.932n {vdd} 136.992n 0 143.599n 0 143.659n {vdd}
+ 150.265n {vdd} 150.325n 0 163.598n 0 163.658n {vdd} 176.932n {vdd} 176.992n 0 183.598n 0 183.658n {vdd}
+ 196.931n {vdd} 196.991n 0 223.598n 0 223.658n {vdd})
Vseq1 seq1 0 pwl(0.000n 0 16.933n 0 16.993n {vdd} 23.600n {vdd} 23.660n 0 30.266n 0 30.326n {vdd}
+ 36.933n {vdd} 36.993n 0 43.600n 0 43.660n {vdd} 50.266n {vdd} 50.326n 0 56.933n 0 56.993n {vdd}
+ 63.599n {vdd} 63.659n 0 76.933n 0 76.993n {vdd} 83.599n {vdd} 83.659n 0 90.266n 0 90.326n {vdd}
+ 110.266n {vdd} 110.326n 0 116.932n 0 116.992n {vdd} 123.599n {vdd} 123.659n 0 143.599n 0 143.659n {vdd}
+ 163.598n {vdd} 163.658n 0 170.265n 0 170.325n {vdd} 176.932n {vdd} 176.992n 0 183.598n 0 183.658n {vdd}
+ 196.931n {vdd} 196.991n 0 203.598n 0 203.658n {vdd} 216.931n {vdd} 216.991n 0 223.598n 0 223.658n {vdd})
Vseq2 seq2 0 pwl(0.000n 0 16.933n 0 16.993n {vdd} 23.600n {vdd} 23.660n 0 30.266n 0 30.326n {vdd}
+ 36.933n {vdd} 36.993n 0 43.600n 0 43.660n {vdd} 50.266n {vdd} 50.326n 0 56.933n 0 56.993n {vdd}
+ 63.599n {vdd} 63.659n 0 70.266n 0 70.326n {vdd} 76.933n {vdd} 76.993n 0 83.599n 0 83.659n {vdd}
+ 90.266n {vdd} 90.326n 0 96.932n 0 96.992n {vdd} 103.599n {vdd} 103.659n 0 156.932n 0 156.992n {vdd}
+ 170.265n {vdd} 170.325n 0 210.265n 0 210.325n {vdd} 216.931n {vdd} 216.991n 0 223.598n 0 223.658n {vdd})
Vseq3 seq3 0 pwl(0.000n 0 16.933n 0 16.993n {vdd} 23.600n {vdd} 23.660n 0 30.266n 0 30.326n {vdd}
+ 36.933n {vdd} 36.993n 0 43.600n 0 43.660n {vdd} 50.266n {vdd} 50.326n 0 56.933n 0 56.993n {vdd}
+ 63.599n {vdd} 63.659n 0 70.266n 0 70.326n {vdd} 76.933n {vdd} 76.993n 0 103.599n 0 103.659n {vdd}
+ 110.266n {vdd} 110.326n 0 116.932n 0 116.992n {vdd} 123.599n {vdd} 123.659n 0 130.265n 0 130.325n {vdd}
+ 143.599n {vdd} 143.659n 0 170.265n 0 170.325n {vdd} 176.932n {vdd} 176.992n 0 183.598n 0 183.658n {vdd}
+ 196.931n {vdd} 196.991n 0)
Vseq4 seq4 0 pwl(0.000n 0 16.933n 0 16.993n {vdd} 23.600n {vdd} 23.660n 0 30.266n 0 30.326n {vdd}
+ 36.933n {vdd} 36.993n 0 43.600n 0 43.660n {vdd} 50.266n {vdd} 50.326n 0 56.933n 0 56.993n {vdd}
+ 63.599n {vdd} 63.659n 0 70.266n 0 70.326n {vdd} 76.933n {vdd} 76.993n 0 83.599n 0 83.659n {vdd}
+ 110.266n {vdd} 110.326n 0 116.932n 0 116.992n {vdd} 123.599n {vdd} 123.659n 0 136.932n 0 136.992n {vdd}
+ 156.932n {vdd} 156.992n 0 170.265n 0 170.325n {vdd} 176.932n {vdd} 176.992n 0 203.598n 0 203.658n {vdd}
+ 216.931n {vdd} 216.991n 0)
Vseq5 seq5 0 pwl(0.000n 0 16.933n 0 16.993n {vdd} 23.600n {vdd} 23.660n 0 30.266n 0 30.326n {vdd}
+ 36.933n {vdd} 36.993n 0 43.600n 0 43.660n {vdd} 50.266n {vdd} 50.326n 0 56.933n 0 56.993n {vdd}
+ 63.599n {vdd} 63.659n 0 70.266n 0 70.326n {vdd} 96.932n {vdd} 96.992n 0 103.599n 0 103.659n {vdd}
+ 123.599n {vdd} 123.659n 0 130.265n 0 130.325n {vdd} 143.599n {vdd} 143.659n 0 150.265n 0 150.325n {vdd}
+ 163.598n {vdd} 163.658n 0 170.265n 0 170.325n {vdd} 190.265n {vdd} 190.325n 0 203.598n 0 203.658n {vdd}
+ 216.931n {vdd} 216.991n 0 223.598n 0 223.658n {vdd})
Vseq6 seq6 0 pwl(0.000n 0 16.933n 0 16.993n {vdd} 23.600n {vdd} 23.660n 0 30.266n 0 30.326n {vdd}
+ 36.933n {vdd} 36.993n 0 43.600n 0 43.660n {vdd} 50.266n {vdd} 50.326n 0 56.933n 0 56.993n {vdd}
+ 63.599n {vdd} 63.659n 0 90.266n 0 90.326n {vdd} 123.599n {vdd} 123.659n 0 156.932n 0 156.992n {vdd}
+ 163.598n {vdd} 163.658n 0 170.265n 0 170.325n {vdd} 176.932n {vdd} 176.992n 0 183.598n 0 183.658n {vdd}
+ 196.931n {vdd} 196.991n 0 216.931n 0 216.991n {vdd} 223.598n {vdd} 223.658n 0)
Vseq7 seq7 0 pwl(0.000n 0 16.933n 0 16.993n {vdd} 23.600n {vdd} 23.660n 0 30.266n 0 30.326n {vdd}
+ 36.933n {vdd} 36.993n 0 43.600n 0 43.660n {vdd} 50.266n {vdd} 50.326n 0 56.933n 0 56.993n {vdd}
+ 63.599n {vdd} 63.659n 0 76.933n 0 76.993n {vdd} 83.599n {vdd} 83.659n 0 96.932n 0 96.992n {vdd}
+ 116.932n {vdd} 116.992n 0 143.599n 0 143.659n {vdd} 150.265n {vdd} 150.325n 0 156.932n 0 156.992n {vdd}
+ 163.598n {vdd} 163.658n 0 170.265n 0 170.325n {vdd} 183.598n {vdd} 183.658n 0 190.265n 0 190.325n {vdd}
+ 223.598n {vdd} 223.658n 0)

Xdtc div fb d0 d1 d2 d3 d4 d5 d6 d7 ibias vdd_dtc 0 dtc

* detector input, one flip-flop clock pin
* wire estimate, about 60 um of route
Cwire fb 0 10f
Xpfd pfd_q pfd_qn fb vdd vdd vdd 0 sg13g2_dfrbp_1

* The divider cell leaves nodes floating while its clock is low, and at ss and -40 C the operating point then fails to converge. A 1 Tohm shunt on every node fixes it and moves no delay by more than leakage.
.option rshunt=1e12

* Start every run with the DTC idle and the divider cell about to toggle, so that the first clock edge gives the measured input edge.
* The input flip-flop's slave latch is set as well, because it can otherwise settle at mid-supply in the operating
* point, and the first edge then comes out tens of picoseconds early against an edge in steady running.
.nodeset v(xdtc.run)=0 v(xdtc.stop)=1.2 v(xdtc.reset_ramp)=1.2 v(xdtc.ramp)=0 v(xdtc.rearm_n)=1.2
+ v(xdtc.compare)=0 v(fb)=0 v(xdiv.qb)=1.2 v(xdiv.qa)=0
+ v(xdtc.xff.net5)=0 v(xdtc.xff.net2)=1.2 v(xdtc.xff.net1)=1.2
* At ss and -40 C the shunt pulls the divider cell's floating qb to ground against the nodeset, and the cell then gives
* its first edge one clock late, which in the sequence run puts every code change on an input edge. Hold qb by .ic.
.ic v(xdiv.qb)={vdd}

.control
set num_threads=1
op
let vsup = v(vdd)
set supply = "$&vsup"
destroy $curplot

setplot const
let vsup = $supply
let half = vsup/2
let delay = vector(256)*0
let arrival = vector(256)*0
let window = 3.4e-9

* The end codes run first with a long window, and every other code then stops just after its own edge.
let order = vector(256) - 1
let order[0] = 0
let order[1] = 255
let index = 0
while index < 256
  setplot const
  let code = order[index]
  let k = 0
  while k < 8
    let level = vsup*(floor(code/2^k) - 2*floor(code/2^(k+1)))
    alter vd$&k dc = $&level
    let k = k + 1
  end
  if index > 1
    let window = arrival[0] + (arrival[255] - arrival[0])*code/255 + 150e-12
  end
  set stop = "$&window"

  * A measure that fails leaves its preset of -1, which the check at the end catches.
  let td = -1
  let tfb = -1
  tran 8p $stop
  meas tran td trig v(div) val=$&half rise=1 targ v(fb) val=$&half rise=1
  meas tran tfb when v(fb)=$&half rise=1
  set delay_text = "$&td"
  set arrival_text = "$&tfb"
  destroy $curplot
  setplot const
  let delay[code] = $delay_text*1e12
  let arrival[code] = $arrival_text
  let index = index + 1
end

let range_ps = delay[255] - delay[0]
let lsb_ps = range_ps/255
let line = delay[0] + lsb_ps*vector(256)
let inl_ps = vecmax(abs(delay - line))
let step = delay[1,255] - delay[0,254]
let dnl_lsb = vecmax(abs(step/lsb_ps - 1))
let delay0_ps = delay[0]

* code sequences
setplot const
compose codes values 0 0 0 255 0 255 0 255 0 255 0 60 163 52 114 215 251 225 122 1 41 56 147 50 230 5 251 160 107 203 128 178 182 192 39
let edges = length(codes)
let first_alternating = 3
let first_random = 11
let k = 0
while k < 8
  alter vd$&k dc = 0
  let k = k + 1
end
alter @vclk[pulse] = [ 0 $&vsup 100p 60p 60p 1.6n 3.3333n ]
tran 8p 234n

* delay of every edge against the sweep at its code
* Each output edge must come within 3 ns of its input edge, or the edge counts of the two no longer pair up.
* Each input edge must come in the first nanosecond of its reference period, because the code changes 3.5 ns later.
let sequence_delay = vector(edges)*0
let missing = 0
let n = 0
while n < edges
  let rise = n + 1
  let tin = -1
  let tout = -1
  meas tran tin when v(div)=$&half rise=$&rise
  meas tran tout when v(fb)=$&half rise=$&rise
  if tin < 0 | tin > n*6.6666n + 1n | tout < tin | tout > tin + 3n
    let missing = missing + 1
  end
  let sequence_delay[n] = (tout - tin)*1e12
  let n = n + 1
end

let alternating_error_ps = 0
let random_error_ps = 0
let n = first_alternating
while n < edges
  let code = codes[n]
  let deviation = abs(sequence_delay[n] - delay[code])
  if n < first_random
    if deviation > alternating_error_ps
      let alternating_error_ps = deviation
    end
  else
    if deviation > random_error_ps
      let random_error_ps = deviation
    end
  end
  let n = n + 1
end
let sequence_error_ps = alternating_error_ps
if random_error_ps > alternating_error_ps
  let sequence_error_ps = random_error_ps
end

* ramp slope at the trip level, at codes 0 and 255 in the alternating section
let slope_code0_mv_ps = -1
let slope_code255_mv_ps = -1
let n = first_alternating
while n < first_alternating + 2
  let rise = n + 1
  let tin = -1
  meas tran tin when v(div)=$&half rise=$&rise
  let tcross = -1
  meas tran tcross when v(xdtc.ramp)=v(xdtc.trip) td=$&tin rise=1
  let tlow = tcross - 20p
  let thigh = tcross + 20p
  let vlow = -1
  let vhigh = -1
  meas tran vlow find v(xdtc.ramp) at=$&tlow
  meas tran vhigh find v(xdtc.ramp) at=$&thigh
  if codes[n] = 0
    let slope_code0_mv_ps = (vhigh - vlow)*1e3/40
  else
    let slope_code255_mv_ps = (vhigh - vlow)*1e3/40
  end
  let n = n + 1
end

* supply current over one reference period at code 255
let rise = first_alternating + 1
let from = -1
meas tran from when v(div)=$&half rise=$&rise
let to = from + 6.6666n
let iavg = 1
meas tran iavg avg i(vdtc) from=$&from to=$&to
let ivdd_ma = -iavg*1e3

if vecmin(delay) > 0 & missing = 0 & from > 0 & iavg < 0 & slope_code0_mv_ps > 0 & slope_code255_mv_ps > 0
  print range_ps lsb_ps inl_ps dnl_lsb delay0_ps ivdd_ma
  print alternating_error_ps random_error_ps sequence_error_ps slope_code0_mv_ps slope_code255_mv_ps
else
  echo "dtc bench: a delay, an edge of the sequence, the slope or the current did not measure, no figures"
end
.endc

.end
