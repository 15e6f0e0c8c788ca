# vestigespur datasheet

vestigespur is a fractional-N hybrid PLL for IHP SG13G2 1.2 V CMOS. It is the shared receive clock of a four-lane serial PHY: from a 150 MHz reference it delivers four quadrature phases at 2.175 to 2.285 GHz to quarter-rate samplers at 8.70 to 9.14 Gb/s. An NMOS cross-coupled LC oscillator runs at 4.35 to 4.57 GHz and a CML divide-by-2 gives the four phases. A multi-modulus divider, driven by a first-order modulator between 29 and 31, closes the loop through a DTC that delays each divider edge by the modulator residue, so the detector sees almost no fractional error.

The loop is hybrid. A tri-state detector and charge pump drive a proportional path (an RC on a MOS varactor), and a 6-bit SAR ADC samples that path's control node 2.0 ns after every eighth or ninth reference edge. The converter codes feed two digital loops. Their running average drives the integral accumulator, which steps a fine capacitor bank with first-order dither. Each code's deviation from the average, correlated with the residue of the sampled cycle, steps the DTC gain (LMS), so the DTC's range tracks one oscillator period without trim. Because the conversions are spaced 8 or 9 cycles apart by an LFSR, the sampled residue varies at every fractional word, multiples of 1/8 included.

## Block diagram

```
 ref_in --[refbuf]--ref-----------+--------------------------------+
 (50 ohm)                         |                                | sample clock
                              +---v---+  up/dn  +----+   vp    +---v----+  code
                   fb ------->|  pfd  |-------->| cp |--+----->| sar_adc|------+
                   ^          +---^---+         +----+  |      +--------+      |
                   |              | hold      prop_rc (R to vref, C)           |
                +--+--+  dtc_code[7:0]                  | vp                   |
                | dtc |<---------------+          +-----v-------------+        |
                +--^--+                |          | vco  (coil pi     |        |
                   | div         +-----+------+   |  model, coarse,   |        |
                +--+--+  p[3:0]  |   logic    |<--|  fine, varactor)  |        |
                | mmd |<---------| dsm1, lms, |   +---------+---------+        |
                +--^--+          | integral,  |-- coarse[4:0], fine[7:0] -->   |
                   |             | sar, seq,  |<-------------------------------+
                   +---- vco ----| locks, regs|--> lock, lol, cal_status
                                 +------------+
                     vco --> div2 --> lanebuf x4 --> ck0 ck90 ck180 ck270
```

| block | what it is | file |
|---|---|---|
| refbuf | reference input buffer, 50 ohm source | circuits/refbuf.sp |
| pfd, cp, prop_rc | tri-state detector with delayed reset and hold, V over R referenced pump, proportional RC | circuits/pfd.sp, cp.sp, prop_rc.sp |
| vco, coil, coarse_bank, fine_bank, varactor | NMOS LC oscillator with amplitude loop, 5-bit coarse bank, 8-bit fine bank, MOS varactor | circuits/vco.sp and the bank files |
| quadgen (div2, lanebuf) | CML divide-by-2 and four lane buffers, drawn | circuits/quadgen.sp, layout/quadgen.py |
| mmd (mmd_cml, mmd_tspc) | 2/3 cells, the first CML and three TSPC | circuits/mmd.sp |
| dtc | ramp DTC with an 8-bit capacitor load | circuits/dtc.sp |
| sar_adc, strongarm | 6-bit SAR converter with a StrongARM comparator | circuits/sar_adc.sp, strongarm.sp |
| bias | beta-multiplier bias with start-up, the reference voltages vbg and vref | circuits/bias.sp |
| logic | sequencer, modulator, integral path, LMS, lock detection, registers | rtl/ |

## Ports

| port | direction | description |
|---|---|---|
| ref_in | in | 150 MHz reference, from a 50 ohm source |
| rst_n | in | asynchronous reset, active low, released synchronously in each clock domain |
| fcw[20:0] | in | frequency word, 5 integer and 16 fraction bits (divide ratio = fcw / 2^16); loaded after reset and on a write to WORD |
| reg_we, reg_addr[3:0], reg_wdata[15:0] | in | register write port, sampled on the rising edge of the reference |
| ck0, ck90, ck180, ck270 | out | quadrature outputs at half the oscillator frequency, each loaded by a lane clock buffer |
| lock | out | loop in lock |
| lol | out | loss of lock, sticky until the next register write to CONTROL or a reset |
| cal_status[1:0] | out | 00 busy, 01 calibrated, 10 calibration failed, 11 word out of range |
| vdd, vss | supply | 1.2 V within 5% |

The output frequency of each phase is fcw / 2^16 times 150 MHz, divided by 2. The word must lie between 1900544 (29.000) and 1996685 (30.467).

## Registers

All registers are written through the write port, which is sampled on a rising reference edge and decoded on the next. There is no read port, so the state of the loop is seen on lock, lol and cal_status.

| address | name | bits | reset | description |
|---|---|---|---|---|
| 0 | CONTROL | [2] calibrate, [1] search, [0] relock | 111 | enables of the LMS calibration, the band search and the relock on loss of lock |
| 1 | WORD | none | | strobe: loads fcw whole, range-checked, and restarts the sequence |
| 2 | GAIN | [13:0] | 168.0 LSB | DTC gain in DTC LSB per oscillator period, 6 fraction bits |
| 3 | COARSE | [4:0] | 16 | coarse code used when the search is disabled |
| 4 | FINE | [7:0] | 128 | fine code preset of the integral accumulator |
| 5 | FRACTION | [15:0] | 0 | fraction preset of the integral accumulator |

A word outside its range sets cal_status to 11 and leaves the old word running. The word enters the feedback domain on the falling edge of the reference, half a cycle away from the feedback edges that coincide with the reference in lock. The same holds for the DTC gain. A written GAIN is loaded into the LMS accumulator, and the preset codes load only after a reset or a register write, so a relock keeps the calibrated gain.

## Operation

**Start-up.** After reset the detector is held for four reference cycles, which keeps vp at vref.

**Band search.** With search enabled the detector stays held and the modulator runs at the full word. Each trial settles for 128 cycles and counts feedback edges over a 4096-cycle window. A count above 4096 is a fast oscillator, and the coarse code is found bit by bit from the top. The kept band and its upper neighbour are then counted again and the nearer of the two is kept. The whole search takes seven windows, about 200 us.

**Acquisition and lock.** The loop is closed from the presets. While the average of four conversions sits at the converter's end codes, the integral path steps at 32 times its normal gain, and it falls back to the normal gain once the average is inside. Lock is judged on the same running average, not on each code, because until the DTC gain is calibrated each code carries the residue error of its own cycle. Lock is declared after 16 averages in a row within 16 codes of mid-scale (about 29 ps). Loss of lock is declared after 8 averages in a row more than 24 codes from mid-scale (about 44 ps), when the undithered fine code comes within 4 LSB of either end of the bank, or when no reference edge arrives for 64 feedback cycles. The wider loss window keeps a loop that is still calibrating from reporting a loss, since near some words the average follows the residue error for several conversions.

**Calibration.** The LMS runs only in lock. Within 2^-6 of an integer word the residue hardly moves, so the gain cannot be learned there. The sequencer then moves to a helper word 2^-4 toward the middle of the range, calibrates over 512 conversions, returns to the word and holds the gain. cal_status reads 01 once 512 conversions have passed in lock. From a reset with the register defaults and the band search on, it reads 01 about 228 us after the reset at most words, of which the search takes about 200 us, and within 242 us at every word of the range with each corner's block figures (table below). The 17 slowest words of that sweep are the near-integer ones, which calibrate at the helper word and then return. The gain is clamped to 96 to 256 LSB a period, and cal_status reads 10 once clamped updates outnumber free ones by 64, a DTC whose range cannot reach one period.

**Relock.** With relock enabled a loss of lock restarts the sequence from the band search (or from the presets when the search is disabled), keeping the gain. A write to WORD does the same with the new word.

## Figures

The figures below were printed by the sign-off benches at the three corners of the specification: tt (1.2 V, 27 C), slow (ss, 1.14 V, 125 C, wcs passives) and fast (ff, 1.26 V, -40 C, bcs passives). The source column says whether a figure comes from the model, a schematic or the extracted layout of quadgen, and which run printed it. Run A is the whole `signoff run signoff/vestigespur.toml` of `.ci/run` in a clean clone of commit 18cac62, whose circuits are the ones described here. Run B is `signoff run signoff/vestigespur.toml --release` in a clean clone of commit 851b6c6. Its DTC bench holds the divider cell that drives the DTC in its running state from the operating point, which the DTC's INL figures below come from, and it adds the vco_start bench. Its converter had a sampling switch that was taken out again afterwards, so its loop figures are not quoted here. Run E is the same `signoff run` in a clean clone of commit ecb925f, whose logic judges lock on the running average of the converter codes. The specification's rows and their limits are in the README's table.

### Frequency and range

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| lowest oscillator frequency, GHz | 4.219 | 4.152 | 4.263 | schematic, vco bench, run A |
| highest oscillator frequency, GHz | 5.220 | 5.249 | 5.167 | schematic, vco bench, run A |
| smallest overlap of adjacent coarse bands, MHz | 62.0 | 47.4 | 78.7 | schematic, vco bench, run A |
| fine span, coarse steps | 3.81 | 2.96 | 4.92 | schematic, vco bench, run A |
| worst thin-oxide gate voltage on the tank once regulated, V | 1.40 | 1.32 | 1.47 | schematic, vco bench, run A |
| worst thin-oxide gate voltage while the tank starts from the arrival of ibias, V | 1.25 | 1.19 | 1.30 | schematic, vco_start bench, run B |
| time from the arrival of ibias to 90% of the regulated swing, us | 0.96 | 1.11 | 0.79 | schematic, vco_start bench, run B |
| drift at fixed codes from -40 to 125 C, fine LSB | 17.7 | | | schematic, vco_drift bench, run A |
| DTC range, ps | 339.1 | 439.0 | 262.5 | schematic, dtc bench, run A |
| DTC INL, each code from the idle state, ps | 0.69 | 0.69 | 0.26 | schematic, dtc bench, run B |
| DTC delay in a run of edges against the idle sweep, ps | 3.98 | 5.20 | 3.45 | schematic, dtc bench, run B |
| divide-by-2 highest input frequency, GHz | 7 | 6 | 8 | extracted, quad_fmax deck, run A |

![Tuning curves](tuning_curves.png)

The tuning curves (doc/tuning_curves.png, `make plots` from run A) show the frequency of every coarse code at fine codes 0, 128 and 255. The band 4.35 to 4.57 GHz is covered at every corner with at least 2.96 coarse steps of fine span.

### Jitter and spurs

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| integrated jitter 10 kHz to 75 MHz, worst word, ps rms | 0.82 | 1.01 | 0.44 | model, estimated, run A |
| fractional spur after LMS convergence, worst word, dBc | -50.8 | -49.3 | -52.0 | model, run A |
| reference spur, dBc | -71.6 | -62.7 | -65.1 | schematic, pfdcp bench, run A |
| DTC jitter at code 255, ps rms | 0.58 | 0.82 | 0.43 | schematic, dtc_jitter deck, estimated, run A |
| oscillator ripple at the converter's sample over its timing slope, ps | 0.101 | 0.035 | 0.246 | schematic, pfdcp bench, run A |

Jitter is an estimate: ngspice has no periodic noise analysis and its devices are silent in a transient, so the model adds the noise of each source from .noise runs and the oscillator's impulse sensitivity from charge kicks. The oscillator dominates the jitter, then the pump and the ADC. The plot below breaks the output phase noise down by source at the slow corner, for a divide ratio of 29.375 after calibration (doc/phase_noise_by_source.png, `make plots NOISE_RUN=build/model_slow` after `signoff sim signoff/vestigespur.toml model --corner slow --out build/model_slow`, model, estimated).

The fractional spur depends on the word. Near an integer the residue moves slowly, its spur falls inside the loop bandwidth and the LMS sees little to learn from, so the helper-word calibration holds the gain there. The table gives the worst spur over four ripple phases and the gain presets, and the jitter, for each word of the model bench's sweep at slow (the same `signoff sim` run, model).

| divide ratio | fractional spur, dBc | jitter, ps rms | LMS settling, us |
|---|---|---|---|
| 29.000015 | -49.3 | 0.94 | 2.82 |
| 29.000977 | -53.0 | 0.87 | 2.88 |
| 29.001953 | -51.7 | 0.87 | 3.21 |
| 29.003906 | -60.2 | 0.82 | 3.04 |
| 29.250000 | -84.4 | 0.89 | 5.83 |
| 29.375000 | -91.0 | 1.01 | 6.84 |
| 29.500000 | -94.4 | 0.86 | 8.93 |
| 29.700000 | -91.2 | 1.01 | 5.43 |
| 29.998047 | -59.3 | 0.81 | 2.93 |
| 30.125000 | -78.0 | 0.92 | 5.78 |
| 30.466995 | -93.5 | 0.98 | 5.38 |

![Phase noise by source](phase_noise_by_source.png)

### Loop dynamics and calibration

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| jitter-transfer peaking, worst of three Kvp, dB | 0.67 | 0.53 | 1.14 | model, run A |
| loop bandwidth, MHz | 1.55 | 1.75 | 1.39 | model, run A |
| LMS settling within 1% from the preset, us | 1.80 | 8.93 | 10.69 | model, run A |
| reset to calibrated status, band search included, slowest of 252 words from 29.000 to 30.467, us | 239.4 | 241.6 | 238.6 | logic RTL in Icarus around the plant, with the corner's block figures from the model bench's characterisation of the schematic, `make acquisition JOBS=6` on the logic and benches of commit 3afaec4 |
| ten-cycle divider count error, cycles | 0 | 0 | 0 | extracted quadgen, cycles bench, run A |
| ten-cycle correction of the right sign | 1 | 1 | 1 | extracted quadgen, cycles bench, run A |
| slips in the settling run | 0 | 0 | 0 | schematic with a fitted oscillator and extracted quadgen, loop bench, run A |
| residual phase error of the settling run, last 32 cycles, ps rms | 1.49 | 1.25 | 0.97 | schematic with a fitted oscillator, loop bench, run E |
| model against the settling run, rms per-cycle difference, % | 12.9 | 15.9 | 17.7 | model and loop bench, run A |

| figure | tt | source |
|---|---|---|
| slips after the first ten cycles, whole transistor loop | 0 | extracted quadgen, lock bench, run A |
| residual phase error over the last 32 cycles, ps rms about the mean | 3.85 | extracted quadgen, lock bench, run A |
| mean phase error over the last 32 cycles, ps | -17.5 | extracted quadgen, lock bench, run A |
| supply power of the whole loop in lock, mW | 20.6 | extracted quadgen, lock bench, run A |

The lock bench runs the whole loop on transistors at tt with the logic in d_cosim, at fcw 29.7, and starts with the feedback edge 40 ps late. In run A it took 113,767 time points and 29.3 CPU minutes for the 0.45 us run, and 36.4 minutes in all. All four outputs toggled at half the oscillator frequency.

![Lock transient](lock_transient.png)

The lock transient (doc/lock_transient.png, drawn by `python3 -m model.plots lock --run FOLDER --out doc/lock_transient.png` on the folder of the same script run outside signoff on the lock bench's header and cells of the clean-clone run of commit d52bbc3, which printed the same slips, residual, mean and power to the last digit as run A) shows the feedback edge against the reference at each cycle after the detector's release. The 40 ps start passes through zero after about 16 cycles (0.11 us). The edge then settles a few ps early, because the pump leaves a little more charge on vp than two clean current pulses would, and the integral path's slow pole (about 0.9 us) is still drawing that offset in over the measured cycles.

### Quadrature outputs

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| quadrature error, worst of 12 mismatch samples, deg | 1.26 | 2.86 | 1.56 | extracted, quad bench, run A |
| duty-cycle error, worst of 12 samples, % | 2.26 | 1.32 | 1.77 | extracted, quad bench, run A |

quadgen is drawn (238 by 94 um). In run A, signoff/quadgen.toml found no error in the kit's DRC and an LVS match of 369 devices and 13 ports on the extracted layout.

![quadgen layout](quadgen_layout.png)

### Power

| block | tt | slow | fast | source |
|---|---|---|---|---|
| quadgen (divide-by-2 and four lane buffers), worst of 12 samples | 11.01 | 9.36 | 12.49 | extracted, quad bench, run A |
| oscillator with its amplitude loop | 2.68 | 3.17 | 2.34 | schematic, vco bench, run A |
| multi-modulus divider | 1.94 | 1.67 | 2.15 | schematic, mmd bench, run A |
| SAR ADC | 0.68 | 0.63 | 0.72 | schematic, adc bench, run A |
| DTC | 0.61 | 0.57 | 0.65 | schematic, dtc bench, run A |
| bias | 0.54 | 0.50 | 0.57 | schematic, bias bench, run A |
| detector and pump | 0.24 | 0.24 | 0.25 | schematic, pfdcp bench, run A |

The table gives the supply current in mA of each block in its own bench, with the bench's loads, so the rows do not add up to the loop's supply exactly. The whole loop drew 20.6 mW at tt in the lock bench of run A, against the specification's 50 mW. With the schematic quadgen of commit 277e94f the same bench had given 16.2 mW. The difference has not been split by block.
