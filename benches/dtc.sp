DTC delay over every code, driven by a divider TSPC cell and loaded by the detector flip-flop

* supplies, each block on its own source
Vdd vdd 0 {vdd}
Vdtc vdd_dtc 0 {vdd}
Vbias vdd_bias 0 {vdd}

* bias block, the DTC takes ib_dtc
Xbias vbg vref ib_cp ibias ib_vco ib_div2 ib_mmd ib_lane0 ib_lane1 ib_lane2 ib_lane3 ib_adc
+ vdd_bias 0 bias

* last divider cell, dividing by 2
* The sweep clocks it at 1 GHz, so that a cell which wakes up in the other state still gives an edge within 1 ns.
Vclk clk_src 0 pulse(0 {vdd} 100p 60p 60p 440p 1n)
Rclk clk_src clk 50
Xdiv clk 0 0 modout div vdd 0 mmd_tspc

* code inputs
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Vd6 d6 0 0
Vd7 d7 0 0

Xdtc div fb d0 d1 d2 d3 d4 d5 d6 d7 ibias vdd_dtc 0 dtc

* detector input, one flip-flop clock pin
* wire estimate, about 60 um of route
Cwire fb 0 10f
Xpfd pfd_q pfd_qn fb vdd vdd vdd 0 sg13g2_dfrbp_1

* The divider cell leaves nodes floating while its clock is low, and at ss and -40 C the operating point then fails to converge. A 1 Tohm shunt on every node fixes it and moves no delay by more than leakage.
.option rshunt=1e12

* Start every run with the DTC idle and the divider cell about to toggle, so that the first clock edge gives the measured input edge.
.nodeset v(xdtc.run)=0 v(xdtc.stop)=1.2 v(xdtc.reset_ramp)=1.2 v(xdtc.ramp)=0 v(xdtc.rearm_n)=1.2
+ v(xdtc.compare)=0 v(fb)=0 v(xdiv.qb)=1.2 v(xdiv.qa)=0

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

* supply current over one reference period at full code, second edge on a reset ramp
setplot const
let k = 0
while k < 8
  alter vd$&k dc = $&vsup
  let k = k + 1
end
let tin1 = -1
let tin2 = -1
let tout2 = -1
let treset = -1
let iavg = 1
let vrest = 1
alter @vclk[pulse] = [ 0 $&vsup 100p 60p 60p 1.6n 3.333n ]
tran 8p 12n
meas tran tin1 when v(div)=$&half rise=1
meas tran tin2 when v(div)=$&half rise=2
meas tran tout2 when v(fb)=$&half rise=2
meas tran treset when v(fb)=$&half fall=1
meas tran iavg avg i(vdtc) from=$&tin1 to=$&tin2
meas tran vrest find v(xdtc.ramp) at=$&tin2
set tin1_text = "$&tin1"
set tin2_text = "$&tin2"
set tout2_text = "$&tout2"
set treset_text = "$&treset"
set iavg_text = "$&iavg"
set vrest_text = "$&vrest"
destroy $curplot
setplot const
let tin1 = $tin1_text
let tin2 = $tin2_text
let tout2 = $tout2_text
let treset = $treset_text
let iavg = $iavg_text
let vrest = $vrest_text

let range_ps = delay[255] - delay[0]
let lsb_ps = range_ps/255
let line = delay[0] + lsb_ps*vector(256)
let inl_ps = vecmax(abs(delay - line))
let step = delay[1,255] - delay[0,254]
let dnl_lsb = vecmax(abs(step/lsb_ps - 1))
let delay0_ps = delay[0]
let ivdd_ma = -iavg*1e3
let repeat_ps = (tout2 - tin2)*1e12 - delay[255]
echo "second edge at full code, less the sweep value: $&repeat_ps ps"

if vecmin(delay) > 0 & treset > tin1 & treset < tin2 & vrest < 0.05
  print range_ps lsb_ps inl_ps dnl_lsb delay0_ps ivdd_ma
else
  echo "dtc bench: a delay, the reset or the current did not measure, no figures"
end
.endc

.end
