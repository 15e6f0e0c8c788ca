bias: start-up from a supply ramp and from a held zero state, output currents, references, output noise
* The loads are NMOS diodes of several sizes so that the outputs sit between
* 0.4 and 0.7 V, like the consumers' own diodes.

.param hold=0

* supply, with its dc value for the operating point of the noise runs
Vdd vdd 0 dc {vdd} ac 1 pwl(0 0 1u {vdd})

Xbias vbg vref ib_cp ib_dtc ib_vco ib_div2 ib_mmd ib_lane0 ib_lane1 ib_lane2 ib_lane3 ib_adc vdd 0 bias

* core hold
* The supply ramp alone starts the beta multiplier even without its start-up devices, so the
* held runs keep ng at vss and pg at vdd through the ramp and let go at 2 us. The clamps are
* far smaller than MN2, so their off leakage cannot hold the core down after the release.
Vhold hold_drive 0 dc 0 pwl(0 0 1u {hold*vdd} 2u {hold*vdd} 2.01u 0)
Rhold hold_drive hold 1k
Vrelease release_drive 0 dc {vdd} pwl(0 0 1u {(1-hold)*vdd} 2u {(1-hold)*vdd} 2.01u {vdd})
Rrelease release_drive release 1k
XH1 xbias.ng hold 0 0 sg13_lv_nmos w=0.5u l=1u ng=1
XH2 xbias.pg release vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1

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

* output current probes for .noise, 1 V per A
Hcp noise_cp 0 Vs0 1
Hdtc noise_dtc 0 Vs1 1
Hvco noise_vco 0 Vs2 1

.control
set num_threads=1

* output noise current in A^2/Hz at 10 kHz, 100 kHz, 1 MHz and 10 MHz, at the corner temperature
foreach output cp dtc vco
  noise v(noise_{$output}) vdd dec 1 10k 10meg
  setplot previous
  let density = vector(4) * 0 - 1
  if length(frequency) = 4
    if abs(frequency[3] / 1e7 - 1) < 1e-3
      let density = onoise_spectrum^2
    end
  end
  let density_10k = density[0]
  let density_100k = density[1]
  let density_1m = density[2]
  let density_10m = density[3]
  echo "ib_{$output}_noise_10k = $&density_10k"
  echo "ib_{$output}_noise_100k = $&density_100k"
  echo "ib_{$output}_noise_1m = $&density_1m"
  echo "ib_{$output}_noise_10m = $&density_10m"
end

* start-up: free ramp and held core, at the corner temperature, -40 C and 125 C
* Counters live in the const plot because every tran opens a plot of its own.
setplot const
let start_fails = 0
let held_start_ns = 0
let held_vco_start_ns = 0
let run = 0
while run < 6
  if run % 2 = 0
    alterparam hold=0
  else
    alterparam hold=1
  end
  reset
  if run >= 2
    option temp=-40
  end
  if run >= 4
    option temp=125
  end
  tran 5n 20u

  * every output but the filtered ib_vco up within 1.5 us of the release
  * A core without its start-up still leaves zero on leakage, within about 0.5 us when hot
  * and about 2.5 us after the release at 27 C, so only this deadline and the cold runs catch it.
  let started = 1
  foreach probe vs0 vs1 vs3 vs4 vs5 vs6 vs7 vs8 vs9
    let i_early = -1
    meas tran i_early avg i($probe) from=3.4u to=3.5u
    if i_early < 40e-6
      let started = 0
    end
  end

  * every output and vbg settled over the last 0.5 us
  foreach probe vs0 vs1 vs2 vs3 vs4 vs5 vs6 vs7 vs8 vs9
    let i_settled = -1
    meas tran i_settled avg i($probe) from=19.5u to=20u
    if (i_settled < 40e-6) | (i_settled > 60e-6)
      let started = 0
    end
  end
  let vbg_settled = -1
  meas tran vbg_settled avg v(vbg) from=19.5u to=20u
  if vbg_settled < 0.2
    let started = 0
  end
  if started = 0
    let const.start_fails = start_fails + 1
  end

  * time from the release to 40 uA, out of ib_cp and out of the filtered ib_vco
  if (run % 2 = 1) & (started = 1)
    meas tran core_start when i(vs0)=40e-6 rise=1 from=2u
    meas tran vco_start when i(vs2)=40e-6 rise=1 from=2u
    if 1e9*(core_start - 2e-6) > held_start_ns
      let const.held_start_ns = 1e9*(core_start - 2e-6)
    end
    if 1e9*(vco_start - 2e-6) > held_vco_start_ns
      let const.held_vco_start_ns = 1e9*(vco_start - 2e-6)
    end
  end

  * figures of the free ramp at the corner temperature
  if run = 0
    meas tran i_cp avg i(vs0) from=19.5u to=20u
    meas tran i_dtc avg i(vs1) from=19.5u to=20u
    meas tran i_vco avg i(vs2) from=19.5u to=20u
    meas tran i_div2 avg i(vs3) from=19.5u to=20u
    meas tran i_mmd avg i(vs4) from=19.5u to=20u
    meas tran i_lane0 avg i(vs5) from=19.5u to=20u
    meas tran i_lane1 avg i(vs6) from=19.5u to=20u
    meas tran i_lane2 avg i(vs7) from=19.5u to=20u
    meas tran i_lane3 avg i(vs8) from=19.5u to=20u
    meas tran i_adc avg i(vs9) from=19.5u to=20u
    meas tran vbg_end avg v(vbg) from=19.5u to=20u
    meas tran vref_end avg v(vref) from=19.5u to=20u
    meas tran ivdd avg i(vdd) from=19.5u to=20u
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
    print i_cp_ua i_dtc_ua i_vco_ua i_div2_ua i_mmd_ua i_lane0_ua i_adc_ua
    print i_spread_pct vbg_v vref_v ivdd_ma
  end

  let const.run = run + 1
end

let startup_ok = 0
if start_fails = 0
  let startup_ok = 1
end
echo "start_fails = $&start_fails"
echo "held_start_ns = $&held_start_ns"
echo "held_vco_start_ns = $&held_vco_start_ns"
echo "startup_ok = $&startup_ok"
.endc
.end
