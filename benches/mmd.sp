vestigespur mmd testbench: counted cycles at 4.46 GHz and a chirp to the highest input frequency
.include circuits/mmd.sp

* The input holds 4.46 GHz until tramp, then rises exponentially, by a factor e every 1/alpha.
.param fin=4.46e9 tramp=79n tstop=164n alpha=1.1e7 amp=0.3
.csparam fin=fin tramp=tramp tstop=tstop alpha=alpha vsupply=vdd

* supplies and bias
* The supplies ramp up from zero and the run starts without an operating point, because the bistable latches and dynamic nodes of the divider leave the DC solution ill-posed.
Vdd vdd 0 pwl(0 0 0.5n {vdd})
Vdig vdig 0 pwl(0 0 0.5n {vdd})
Ibias vdd ibias 50u

* tank stand-in
* A 150 ohm source per side is roughly what the loaded tank presents at resonance.
Bp sp 0 V={vdd + amp*sin(2*pi*(fin*min(time, tramp) + fin/alpha*(exp(alpha*max(time-tramp, 0)) - 1)))}
Bn sn 0 V={vdd - amp*sin(2*pi*(fin*min(time, tramp) + fin/alpha*(exp(alpha*max(time-tramp, 0)) - 1)))}
Rp sp inp 150
Rn sn inn 150

* divider
Xdiv inp inn p0 p1 vdig vdig div ibias vdd 0 mmd
* start the first cell off its symmetric state
.ic v(xdiv.xc0.qsp)=1.1 v(xdiv.xc0.qsn)=0.8

* DTC input stand-in
Cdiv div 0 10f
Xload divb div vdig 0 sg13g2_inv_2
Xck clk divb vdig 0 sg13g2_inv_1

* modulus sequence, digital
* A Johnson counter clocked by div steps through six states, mapped to p = 13, 15, 14, 13, 14, 15 (29, 31, 30, 29, 30, 31).
* Before 39 ns the sequence is replaced by 29, 30 and 31, held for about two cycles each.
.model tolog adc_bridge(in_low=0.5 in_high=0.7)
.model toana dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.model ff d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=20p fall_delay=20p)
.model inv d_inverter(rise_delay=20p fall_delay=20p)
.model xor d_xor(rise_delay=20p fall_delay=20p)
.model nand d_nand(rise_delay=20p fall_delay=20p)
.model and d_and(rise_delay=20p fall_delay=20p)
.model or d_or(rise_delay=20p fall_delay=20p)
Vrst rst 0 pwl(0 {vdd} 6n {vdd} 6.1n 0)
Vd1 d1 0 pwl(0 0 17n 0 17.1n {vdd})
Vd0 d0 0 pwl(0 {vdd} 17n {vdd} 17.1n 0 28n 0 28.1n {vdd})
Vsel sel 0 pwl(0 0 39n 0 39.1n {vdd})
Aad [clk rst d1 d0 sel] [dclk drst dd1 dd0 dsel] tolog
Aj0 dq2b dclk null drst dq0 null ff
Aj1 dq0 dclk null drst dq1 null ff
Aj2 dq1 dclk null drst dq2 dq2b ff
As1 [dq0 dq2] ds1 xor
As0 [dq1 ds1] ds0 nand
Asb dsel dselb inv
Am1a [dsel ds1] dm1a and
Am1b [dselb dd1] dm1b and
Am1 [dm1a dm1b] dn1 or
Am0a [dsel ds0] dm0a and
Am0b [dselb dd0] dm0b and
Am0 [dm0a dm0b] dn0 or
Ada [dn1 dn0] [n1 n0] toana
Vrb rstb 0 pwl(0 0 6n 0 6.1n {vdd})

* p launched by div through kit flip-flops, as the logic does
Xp1 p1 clk n1 rstb vdig 0 sg13g2_dfrbpq_1
Xp0 p0 clk n0 rstb vdig 0 sg13g2_dfrbpq_1

* The A devices would otherwise cut trtol to 1 and triple the step count. Their outputs change long before they are sampled.
.option xtrtol=7

.control
set num_threads=1

* drive sweep: the smallest regulated swing and the full one (0.58 to 0.75 V a side)
set count_all = 1
set checked_all = 1000
set fmax_all = 1e12
set ivdd_small = 0
set ivdd_seen = 0
set fmax_seen = 0
foreach drive 0.3 0.75
  alterparam amp = $drive
  reset
  tran 1p $&tstop 0 6p uic

  * input phase in cycles at time t
  let half = vsupply/2
  let tstart = 9n
  * Input phase is taken at each edge less a typical divider latency, because during the chirp the input gains about 0.3 cycles per division cycle for every nanosecond of delay.
  let latency = 0.8n
  let ok = 1
  let checked = 0
  let bad = 0
  let fmax = 0
  let n29 = 0
  let n30 = 0
  let n31 = 0

  * collect div rising edges
  * The edges are counted from the samples first, so that every measure below finds its edge.
  let vdiv = v(div)
  let npts = length(vdiv)
  let above = vdiv gt half
  let steps = above[1,npts-1] - above[0,npts-2]
  let nedge = mean(steps gt 0)*length(steps) - 1
  let edges = vector(nedge)
  let k = 1
  while k le nedge
    meas tran tk when v(div)=$&half rise=$&k
    let edges[k-1] = tk
    let k = k + 1
  end
  echo "div_edges = $&nedge"

  * every counted cycle against the p launched at its first edge
  let j = 0
  while j lt nedge - 1
    let ta = edges[j]
    let tb = edges[j+1]
    if ta gt tstart
      let ta = ta - latency
      let tb = tb - latency
      let phia = fin*ta
      if ta gt tramp
        let phia = fin*tramp + fin/alpha*(exp(alpha*(ta-tramp)) - 1)
      end
      let phib = fin*tb
      if tb gt tramp
        let phib = fin*tramp + fin/alpha*(exp(alpha*(tb-tramp)) - 1)
      end
      let cycles = phib - phia
      let tp = ta + latency + 1n
      meas tran vp0 find v(p0) at=$&tp
      meas tran vp1 find v(p1) at=$&tp
      let expect = 28 + 2*(vp1 gt half) + (vp0 gt half)
      let fb = fin
      if tb gt tramp
        let fb = fin*exp(alpha*(tb-tramp))
      end
      let good = abs(cycles - expect) lt 0.4
      if ta lt tramp
        let checked = checked + 1
        if good
          if expect eq 29
            let n29 = n29 + 1
          end
          if expect eq 30
            let n30 = n30 + 1
          end
          if expect eq 31
            let n31 = n31 + 1
          end
        else
          let ok = 0
          echo "miscount at $&ta s: $&cycles cycles, expected $&expect"
        end
      else
        if bad eq 0
          if good
            let fmax = fb
          else
            let bad = 1
          end
        end
      end
    end
    let j = j + 1
  end

  * each modulus and the whole sequence must have been seen
  if n29 lt 2
    let ok = 0
  end
  if n30 lt 2
    let ok = 0
  end
  if n31 lt 2
    let ok = 0
  end
  if checked lt 9
    let ok = 0
  end

  meas tran iavg avg i(Vdd) from=10n to=78n
  if ok eq 0
    set count_all = 0
  end
  if checked lt $checked_all
    set checked_all = "$&checked"
  end
  if fmax gt 0
    set fmax_seen = 1
    if fmax lt $fmax_all
      set fmax_all = "$&fmax"
    end
  end
  if $drive eq 0.3
    if iavg lt 0
      let ivdd_now = -iavg*1e3
      set ivdd_small = "$&ivdd_now"
      set ivdd_seen = 1
    end
  end
  echo "drive $drive V a side: counted $&checked cycles, 29 $&n29, 30 $&n30, 31 $&n31, all exact $&ok, fmax $&fmax Hz"
  if bad eq 0
    echo "drive $drive V a side: fmax reached the end of the chirp"
  end
end

echo "count_ok = $count_all"
echo "cycles_checked = $checked_all"
if $fmax_seen eq 1
  let fmax_ghz = $fmax_all/1e9
  echo "fmax_ghz = $&fmax_ghz"
end
if $ivdd_seen eq 1
  echo "ivdd_ma = $ivdd_small"
end
.endc
.end
