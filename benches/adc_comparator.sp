adc_comparator: StrongARM offset and noise with its output inverters and latch

.param per=6.6667n

Vdd vdd 0 {vdd}
Vaux vaux 0 {vdd}

* comparator clock through a kit inverter
Vclk clk_n 0 pulse({vdd} 0 {per/2} 50p 50p {per/2-50p} {per})
XIclk clk clk_n vaux 0 sg13g2_inv_1

* input ramp of 0.5 mV per decision, from -20 to +20 mV about vdd/2
Vcm cm 0 {vdd/2}
Vramp inp 0 pwl(0 {vdd/2-20m} {80*per} {vdd/2+20m})

* comparator with the inverters and latch of the converter
Xcmp inp cm clk outp outn vdd 0 strongarm
XBP pa outp vdd 0 sg13g2_inv_1
XBN na outn vdd 0 sg13g2_inv_1
XLP cmp na cmpb vdd 0 sg13g2_nor2_1
XLN cmpb pa cmp vdd 0 sg13g2_nor2_1
Ccmp cmp 0 2f

* noise replica in its integration phase, outputs held near vdd
Vnz_in nz_inp cm dc 0 ac 1
Xnz nz_inp cm vaux nz_p nz_n vaux 0 strongarm
Rnz_p vaux nz_p 200 noisy=0
Rnz_n vaux nz_n 200 noisy=0

.nodeset v(cmp)=0 v(cmpb)={vdd}
.csparam vddc={vdd}
.csparam perc={per}

.control
set num_threads=1
set ok = 1
tran 20p 540n
let half = vddc / 2

* offset, from the ramp value where the decision turns
* The decision at edge k sees the ramp at -20 mV + (k + 0.5) half-millivolt steps.
* The threshold lies between edges k-1 and k, so we report the midpoint.
let t_flip = -1
meas tran t_flip when v(cmp)=$&half rise=1 td=6.6667n
if t_flip < 0
  set ok = 0
  let t_flip = 0
end
let edge = floor((t_flip - perc / 2) / perc)
let offset_mv = -20 + 0.5 * edge
if edge < 1
  set ok = 0
end

* integration time, for the noise bandwidth
let xp_mark = vddc - 0.4
let t_clk = -1
let t_int = -1
meas tran t_clk when v(clk)=$&half rise=3
meas tran t_int when v(xcmp.xp)=$&xp_mark fall=3
let tint = t_int - t_clk
if t_clk < 0 or t_int < t_clk
  set ok = 0
  let tint = 100p
end
set tint_text = "$&tint"
set ok_text = "$ok"
let offset_keep = offset_mv
set offset_text = "$&offset_keep"

* noise of the replica, weighted by the integration window
noise v(nz_p, nz_n) Vnz_in dec 20 100k 100G
setplot previous
let tint = $tint_text
let weight = (sin(pi * frequency * tint) / (pi * frequency * tint))^2
let total = integ(inoise_spectrum^2 * weight)
let noise_mv = 1e3 * sqrt(total[length(total) - 1])
let tint_ps = 1e12 * tint

if $ok_text = 1
  let offset_mv = $offset_text
  print offset_mv noise_mv tint_ps
else
  echo "adc_comparator: a measurement failed"
end
.endc
.end
