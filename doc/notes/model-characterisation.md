# Model characterisation

The loop model takes every block figure from one dictionary, and `model/characterise.py` fills it from transistor simulations at the corner that signoff sets. `measure(environment)` reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_DIR, builds nine decks from the six bench bodies `benches/model_*.sp`, and runs them in SIGNOFF_DIR, each in its own ngspice process with one thread. Runs that need nothing from each other go side by side, at most four at once, in four chains: the oscillator's gain, kick and noise runs, the detector run followed by the pump and converter runs at its rest level, the ripple run, and the two DTC runs. The first run to fail kills the others, and the call fails with its error. At tt the nine decks take about 13 CPU minutes, and the longest chain (detector, then converter) about 5 minutes. Nothing is kept between calls, so every figure comes from the simulations of that call. Run as a script it prints each figure as `name = number` (an array as its count and its largest entry) and exits with 1 on any failure: an ngspice error, a measure that did not print, a missing or unreadable output file, a bisection whose answer may lie outside its bracket, or a figure that is not a finite number.

The decks use the blocks through their ports. Two inner nets are probed by name because no port reaches them: the converter's sampling capacitor (`xadc.vs`) for the ripple and the switch instant, and the DTC's ramp (`xdtc.ramp`) for its jitter. Both names are constants at the top of the script, and a run fails when either net is missing. The detector's flip-flop output and the reference buffer's inner stages are also probed, as their own benches do.

## What each deck measures

| deck | blocks | figures |
|---|---|---|
| model_vco | bias, vco with coil and banks, div2 and mmd_cml as loads | kvp, kvp_low, kvp_high, fine_lsb, coarse_step, osc_pn_1mhz, osc_flicker_corner |
| model_detector | bias, refbuf, pfd, cp, prop_rc, quiet tank, sar_adc tracking | v_ref, r_prop, c_prop, pulse_extra, pump_offset, pump_slope, pump_area, pump_area_slope, ref_jitter, pfd_jitter |
| model_pump | bias, cp with its switches held and vp forced | icp_up, icp_dn, icp_noise |
| model_ripple | bias, running vco with its loads, prop_rc, idle cp, sar_adc tracking | ripple_sample |
| model_adc | bias, sar_adc, strongarm replicas | adc_lsb, adc_offset, adc_noise, t_sample |
| model_dtc | bias, mmd_tspc, dtc, pfd as the load | dtc_lsb, dtc_inl_codes, dtc_inl, dtc_jitter |

### Oscillator gain and banks

Each frequency comes from the rising zero crossings of the tank's differential voltage over a 2 ns window, with 50 time steps a cycle. Every run starts the oscillator afresh at the codes it measures, waits 2.5 ns, measures, takes one step of vp or fine code, waits 0.6 ns and measures again. Kvp is the change in frequency over the change in the mean of vp between 0.55 and 0.65 V. It is measured in the lock band (coarse 14, fine 148), at the top (coarse 0, fine 0) and at the bottom (coarse 31, fine 255), and kvp_low and kvp_high are the smallest and largest of the three. The fine LSB is taken over 16 codes around 148. The coarse step is half the difference between coarse 13 and 15 at fine 148, each from its own start-up.

### Oscillator phase noise

ngspice devices are silent in transient, so the phase noise is an estimate built from two simulated parts. The first is the impulse sensitivity. One transient without kicks and one with 24 kicks of 5 fC across the tank, eight cycles apart and stepping 1/24 of a cycle in phase, give the change of crossing delay caused by each kick. The phase step per coulomb, against the phase of the kick in the cycle, is the sensitivity h. At typical it is close to a sine with a peak near 2e12 rad/C, so qmax is about 0.5 pC.

The second is the noise current into the tank at 16 points of one cycle. For each point the tank nodes are forced to their voltages at that instant through 10 mohm, and .noise gives the differential short-circuit current (the noise across the two sense resistors over 20 mohm). The white level S_w is read at the carrier, and the flicker coefficient K from the rise between 10 kHz and 100 kHz. The phase noise is

L(f) = [mean(h^2 S_w) + mean(h sqrt(K))^2 / f] / (2 (2 pi f)^2)

and the 1/f^3 corner is mean(h sqrt(K))^2 / mean(h^2 S_w). Note that the forced nodes also fix the gates of the cross-coupled pair and the input of any amplitude loop, so a loop that would move the tail within a cycle is held at the operating point of each instant.

### Pump, detector and proportional node

The pump deck holds the switch drives at DC and forces vp at the measured rest level. The current in the forcing source with only up on is icp_up, and with only down on is icp_dn. With both on, .noise across the 10 mohm sense resistor gives the pump's output current noise, read at 100 MHz where it is white.

The detector deck first holds the detector cleared and steps 10 uA into vp at 12 ns. The rest level is vp's mean over the 4 ns before the step. The resistance is the final change over the current, and the time constant is the area between the final value and the response over the final change, so the capacitance is that time constant over the resistance. The feedback edge is then lined up with the buffered reference at the detector and the detector released. The reset pulse width is the mean of the time that upb is low and dn is high in the fourth cycle.

The real pump does not deliver the charge of two clean current pulses. Its switches and the nodes behind them kick vp by tens of mV while both are on, and what is left after the pulses is not the DC currents times the pulse widths. The deck therefore reads vp 0.3 ns before and 1.5 ns after the fourth reference edge, once with the edges aligned and once with the feedback edge 20 ps early. From each change we take what the model's own pulses would give from the same start (up from the reference edge, down from the feedback edge, both until pulse_extra after the later one, with the node decaying towards its rest level), and turn the rest into a charge placed while both switches are on, as the model places it. A straight line through the two charges against the error at the detector gives pump_offset, the charge at zero error, and pump_slope, the charge per second of error. At typical the pump gives about 2.2 fC more than the pulses at zero error, and about 28% less than icp_up times the error, so a loop with this pump settles with the feedback edge about 5 ps early. The read at 1.5 ns comes after the pulses at every corner and before the converter's delayed reference edge, which kicks vp in this deck because its switch is always closed here.

Within the comparison the kicks do more than their net charge suggests. At slow vp falls about 30 mV below the model's wave for some 0.7 ns after the pulses start and is back on it by 1.5 ns, and the oscillator follows vp through the whole excursion. The same two runs therefore also give the area of vp minus the model's wave (now with the extra charge of the line above) from 0.3 ns before to 1.5 ns after the fourth reference edge. A line through the two areas gives pump_area, in volt seconds at zero error, and pump_area_slope, in volt seconds per second of error. The model adds this area to vp's own in every comparison, so each one moves the oscillator by kvp times the area.

The jitters are noise over slope, summed in power over the stages, as the refbuf bench does. For the buffer, the noise of its first stage at its self-biased trip point (10 kHz to 100 GHz) is given to each of its four stages. For the detector, a kit inverter held at its trip point by a 1 Mohm feedback resistor stands in for each stage: the detector's input, two inner stages of its flip-flop taken at the slope of Q, Q itself and upb.

### Converter

The converter deck makes one comparison a run: the switch tracks over the first delayed reference edge, opens at the second and the comparator fires at the third. A bisection in ngspice of a steady vp finds the threshold of word 16 and word 47, 8 steps over 24 mV, and the LSB is their difference over 31. The offset is the mean deviation of both thresholds from rest + (word - 31.5) LSB, where rest is vp's rest level from the detector deck, so it includes the difference between the converter's own vref and vp's rest level.

The sampling instant is the time at which the switch opens, after the reference edge at the converter's input. A third run ramps vp up from its rest level at 10 mV/ns, from 3.5 ns before the sampling edge, and the switch has opened where the sampling capacitor moves at less than half the rate it had at the edge (over 50 ps windows). The ramp starts only after the switch has closed and from the level the capacitor already holds, because at the slow corner the capacitor needs several ns to catch up with a step. Note that at typical the sampling capacitor lags vp by about 1.4 ns, far more than the second pole of 1.2 to 1.5 GHz that the converter is meant to have, so what it holds is closer to vp at 0.6 ns after the edge than at the switch's instant.

The input noise comes from a StrongARM replica held in its integration phase, as in the adc bench, weighted by the sinc^2 of the integration time. The integration time runs from the replica's clock edge to the first output falling 0.4 V below vdd, which is a little longer than the time to the internal nodes the adc bench uses.

### Ripple at the sample

The ripple deck runs the tank at the lock codes with vp on its own RC, the pump idle and the converter tracking from its first delayed reference edge. Over 3.5 to 6 ns, after a straight line is taken out, the amplitude of the sampling capacitor's voltage at twice the measured tank frequency is ripple_sample.

### DTC

The delay from the divider cell's rising edge to the DTC output's rising edge is measured at codes 0, 255, 85, 170 and 200 and on both sides of every major transition (1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127 and 128). The delays are fitted with a weight per bit and a quadratic and cubic bend, the residual at the measured codes is put back, and the LSB and the INL at all 256 codes go to the model (see the note 'DTC bit weights in the model'). For the jitter, a second deck holds the ramp with a source, finds the level where the output turns (a 2 mV sweep, then a 10 uV sweep) and runs .noise there at code 255. The output noise from 10 kHz to 100 GHz over the low-frequency gain is the noise at the trip point, and the jitter is that over the smaller ramp slope at the trip point of codes 0 and 255.

## Running it

```
signoff sim signoff/vestigespur.toml charz --corner tt -j 1 --out build/work/charz
```

needs a command bench that lists every block in `cell`, because the netlist that signoff writes holds only the listed cells and the kit cells that they use. The decks use no other kit cell for that reason (the feedback edge in the detector deck goes through two sg13g2_inv_2 rather than a buffer).

## Results

All figures are from the schematic, one run of `signoff sim signoff/vestigespur.toml charz --corner CORNER -j 1 --out build/work/charz` at each corner with a temporary command bench named charz (command `python3 -m model.characterise`, every block in `cell`). Figures marked as estimates come from .noise and simulated sensitivities, because ngspice devices are silent in transient. The thresholds that give the converter's LSB and offset are resolved to about 0.1 mV, which leaves about 3 uV on the LSB.

| figure | tt | slow | fast |
|---|---|---|---|
| Kvp, lock band (MHz/V) | 112.1 | 122.3 | 105.3 |
| Kvp, smallest (MHz/V) | 94.17 | 103.1 | 87.06 |
| Kvp, largest (MHz/V) | 131.1 | 135.1 | 127.6 |
| fine LSB (MHz) | 0.4052 | 0.3568 | 0.4469 |
| coarse step (MHz) | 27.19 | 30.37 | 23.87 |
| phase noise at 1 MHz, estimate (dBc/Hz) | -111.4 | -110 | -113 |
| 1/f^3 corner, estimate (kHz) | 398.1 | 710.5 | 160.4 |
| up current (uA) | 489.6 | 443.3 | 533 |
| down current (uA) | 490.7 | 444.6 | 534 |
| pump noise, estimate (pA/rtHz) | 15.88 | 15.48 | 16.24 |
| resistance on vp (kohm) | 7.492 | 8.395 | 6.684 |
| capacitance on vp (pF) | 0.687 | 0.7181 | 0.6537 |
| vp rest level (V) | 0.6001 | 0.5701 | 0.6301 |
| reset pulse (ps) | 496.4 | 701.8 | 359.9 |
| switch opens after ref (ns) | 1.935 | 2.315 | 1.635 |
| buffer jitter, estimate (fs) | 81.03 | 114.3 | 60.95 |
| detector jitter, estimate (fs) | 364.3 | 574.8 | 228.2 |
| DTC LSB (ps) | 1.33 | 1.721 | 1.029 |
| DTC INL, worst of 14 codes before the bit fit (ps) | -0.6903 | -0.5767 | -0.158 |
| DTC jitter, estimate (ps) | 0.405 | 0.5317 | 0.311 |
| converter LSB (mV) | 0.9577 | 0.9758 | 0.9758 |
| converter offset (mV) | -1.641 | -1.735 | -1.922 |
| converter noise, estimate (mV) | 0.2088 | 0.2652 | 0.1798 |
| ripple at the sample (mV) | 0.1875 | 0.07652 | 0.4801 |
| run time (minutes) | 5.14 | 5.2 | 5.97 |

The detector's reset pulse is the time that both pump switches are on (upb low, dn high), which is longer than the width of the reset NAND's output that the pfdcp bench prints.

## Failures met

**Kvp of the wrong sign at the bottom band.** The first version stepped the codes from the lock band to coarse 31 and fine 255 within one transient. The banks then settle for several ns after a coarse step (the tank fell from 4.69 to 4.37 GHz over 6 ns), and Kvp at the bottom came out as -433 MHz/V. Each measurement now starts the oscillator afresh at its own codes, and only vp or the fine code is stepped within a run. Seen with `oscillator_gain` at tt on the schematic.

**No operating point in the converter deck.** The converter's held nodes float at DC, and the first comparison run stopped with "timestep too small" at the operating point (trouble at `xbias.ng`, nan on the DAC nodes). A 1 Tohm shunt on every node (`.option rshunt=1e12`) and a nodeset on `cmp` fixed it. Seen with `converter` at tt.

**Sampling instant at 0.79 ns, then none at the slow corner.** The first version found the instant by a bisection on the time of a step in vp. The decision turned about 1.4 ns before the switch opens, because the sampling capacitor follows vp with a time constant of about 1.5 ns, and at the slow corner the answer fell outside the bracket and nothing was printed. The instant is now read from a ramp, where the sampling capacitor stops following vp, which is the switch's own instant. A first ramp that started 40 mV below the rest level failed at the slow corner in turn, because the capacitor was still slewing from its start level at the edge. Seen with `signoff sim signoff/vestigespur.toml charz --corner slow -j 1 --out build/work/charz`.

**Ripple leak from a settling node.** The sampling capacitor still moves by about 1 mV over the ripple window after the switch closes, and that ramp leaks about 15 uV into the tone. A straight line is now taken out before the tone is measured.

**Pump charge read too late.** Read 2.5 or 4 ns after the edge, the extra charge of the detector deck falls by 1 to 2 fC at tt and slow, and it does not at fast. The converter's delayed reference edge, about 2 ns after the reference edge, kicks vp through the switch that this deck keeps closed, and a read after it counts the kick as pump charge. The read is at 1.5 ns for that reason. Seen with scratch copies of the deck's two runs at four feedback offsets (-30, -15, 0 and +15 ps), with the pump_offset arithmetic at each read time.

**Kit cells missing under signoff.** The first run under signoff stopped at `sg13g2_buf_2`, which no listed block uses, so signoff's netlist does not hold it. The feedback edge now goes through two sg13g2_inv_2.
