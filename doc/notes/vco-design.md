# VCO

The oscillator is an NMOS cross-coupled pair on an LC tank, with the coil's centre tap on vdd and a tail mirrored from the bias block's 50 uA. An amplitude loop starts it from the full tail (about 7 mA) and then pulls the tail down until each tank node peaks about 0.5 V above vdd, which keeps every thin-oxide gate on the tank within the kit's 1.65 V. The tank capacitance comes from four places: a 5-bit coarse bank of switched MIM caps for band selection, an 8-bit fine bank of switched MOS caps for the digital integral path, a MOS varactor pair for the analog proportional path (vp), and the fixed parasitics of the pair, the coil, the detector and the two loads (div2 and mmd_cml). A larger coarse or fine code adds capacitance, so it lowers the frequency, and a higher vp raises it.

## How it works

The coil (`coil`) is a lumped model: 2.84 nH end to end, split into two halves with the centre tap between them, a series resistance that gives a Q of 10 at 4.46 GHz and 27 C, and 20 fF from each end to substrate. The series resistance follows the top metal with 3.53e-3 per K, the aluminium coefficient of the kit's parasitic metal resistor, so the Q is 7.4 at 125 C and 13 at -40 C.

Each coarse unit (`coarse_bank`) is a 14.6 fF cap_cmim (3.1 um square) on each side with a 6.2 um NMOS switch between the bottom plates. Bit k has 2^k units, built with the multiplier so that every part scales exactly. An off unit has its plates held at vdd through 40 kohm of rppd from an inverted copy of the bit. The plates swing above vdd, so they must not see a p+ junction (VCO note on the coarse bank plates biased by PMOS), and every unit needs its own resistor to keep the bank binary (VCO note on the alternating coarse steps). The switch gate is driven by a second inverter that pulls down to vlow, not to 0 V, so an off switch sees the plate peak less vlow across its oxide.

Each fine unit (`fine_bank`) is an NMOS of 0.15 um by 0.17 um with its gate on a tank side. The source and drain of the two sides' units of a bit share a drive node, which an inverter pulls down to vlow for a set bit, inverting the channel. The drive node carries no differential current, so the inverter does not load the tank. The inverters of bits 4 to 7 are scaled with the weight (16 times for bit 7) to keep the drive nodes fast, because the integral path dithers the fine LSB at the reference rate.

vlow is 0.21 vdd (0.25 V at 1.2 V) from an rppd divider of 120 kohm with 1.4 pF on it. Only the drive nodes of the fine bank draw charge from it, and a set unit's capacitance hardly depends on its exact level.

The varactor (`varactor`) is a pair of sg13_lv_nmos with rfmode=1, 3.3 um by 0.5 um in 8 fingers, gates on the tank and channels on vp. Note that it works in inversion, not in accumulation. The gates sit at the tank common mode (vdd), so vp from 0.3 to 0.9 V moves the channel through its threshold, and a higher vp lowers the capacitance. The oscillator sees the cycle average of the C-V curve (VCO note on the low Kvp), so Kvp depends on the swing. With the regulated swing of about 0.5 V a side the pair is half the width it had at a fixed tail.

The pair is 100 um by 0.13 um a side. The tail is 120 units of 2 um by 0.5 um. Its gate vt is fed from the diode MBT through RF (2.5 kohm) with 0.25 pF of cap_cmim beside the 1 pF of tail gate. MBT takes 37.5 uA from the PMOS bias pb through a 200 kohm and 2.4 pF filter, so the bias block and the first mirrors are filtered above 330 kHz, outside the amplitude loop. MBT and its PMOS source MPT are 2 um long for flicker. MBT is 5.2 um wide rather than the 4 um that 120 tail units would suggest, because its length differs from the tail's.

### Amplitude loop

The tank is AC-coupled through 40 fF onto the gates of a PMOS pair (MDP and MDN), which are biased through 20 kohm at vdet. The reference device MR has its gate at vref, and vdet lies vth = 0.5 V above vref on a 25 uA rppd string. At rest MR takes all 200 uA of the pair's source. When a trough takes a detector gate near vref, the detector pair steers current into MN1, and MN2 (four times MN1) pulls vt down against RF and a 12.5 uA source MPU. The tail then falls until the troughs just reach the threshold. The single-ended peak settles near vth over the coupling ratio of 0.85, less the overdrive the detector needs, which is about 0.45 to 0.5 V. Because the tank is AC-coupled, the regulation does not depend on vdd, and the peak against vdd is what the loop holds.

MPU keeps the detector carrying a few uA in equilibrium. Without it the detector sits at the edge of subthreshold, where its gain is proportional to its small current, and the loop gain at the slow corner falls to about 1 (VCO note on the amplitude loop settling). The loop settles within about 8 ns of a start from the full tail.

Start-up is fast (the small-signal loop gain is 3.8 at slow), so the swing reaches the full-tail amplitude in under a nanosecond, well before the loop can act. Each tank node then overshoots to about 2.3 V at the fast corner for about 1 ns before it is pulled down. The gate stress row therefore covers the regulated oscillation, and the start-up peak is printed apart as gate_stress_start_v. That start, a kick with the tail already at full current, is the bench's and not the chip's. In the chip the tail comes up through the 200 kohm, 2.4 pF filter on pf over about a microsecond after ibias arrives, and the swing grows with it (VCO note on the start-up overshoot and the tail filter as a soft start). The vco_start bench starts the oscillator that way.

### Oxide stress

| device on the tank | gate | against | worst case |
|---|---|---|---|
| cross-coupled pair | one tank side | other side, tail | two single-ended peaks |
| varactor | tank | vp | vdd plus the peak less vp, vp down to 0.25 V during acquisition |
| fine unit, bit set | tank | drive node at vlow | vdd plus the peak less vlow |
| coarse switch, off | vlow | plates near vdd | vdd plus the plate peak less vlow |
| detector pair | AC-coupled tank | sp, md | under 1 V |

## Ports

| subckt | ports |
|---|---|
| vco | outp outn vp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 ibias vdd vss |
| coil | a b ct vss |
| coarse_bank | tp tn c0 c1 c2 c3 c4 vlow vdd vss |
| fine_bank | tp tn f0 f1 f2 f3 f4 f5 f6 f7 vlow vdd vss |
| varactor | tp tn vp vdd vss |

| port of vco | direction | meaning |
|---|---|---|
| outp, outn | out | tank, common mode at vdd, to div2 and mmd_cml |
| vp | in | proportional control, 0.25 to 0.9 V, lock at vdd/2 |
| c0 to c4 | in | coarse code, c0 the LSB, 0 or vdd |
| f0 to f7 | in | fine code, f0 the LSB, 0 or vdd |
| ibias | in | 50 uA sourced by the bias block into an NMOS diode |
| vdd, vss | supply | 1.2 V |

## Results

The figures come from the `vco` bench on the schematic, run with `signoff sim signoff/vestigespur.toml vco --corner CORNER -j 1`, with div2 and mmd_cml as the loads. fine_lsb_mhz and kvp_mhz_per_v are taken at coarse 16. ivdd_ma is the vdd current at coarse 16, fine 128, and includes the 50 uA that stands in for the bias block. swing_v is the smallest differential peak over every code and fine setting, and swing_se_v is half of it, the smallest single-ended peak that the dividers must work at.

| figure | tt | slow | fast |
|---|---|---|---|
| fmin_ghz | 4.214 | 4.147 | 4.257 |
| fmax_ghz | 5.208 | 5.237 | 5.157 |
| band_overlap_mhz | 61.4 | 47.1 | 78.5 |
| fine_span_steps | 3.80 | 2.96 | 4.95 |
| kvp_mhz_per_v | 110.3 | 109.0 | 110.5 |
| fine_lsb_mhz | 0.416 | 0.359 | 0.479 |
| coarse_step_mhz | 28.4 | 31.9 | 24.8 |
| swing_v | 0.887 | 0.825 | 0.917 |
| swing_se_v | 0.443 | 0.412 | 0.458 |
| ivdd_ma | 2.68 | 3.17 | 2.34 |
| gate_stress_v (at most 1.65) | 1.399 | 1.319 | 1.467 |
| gate_stress_start_v | 1.948 | 1.783 | 2.025 |
| startup_ns | 0.70 | 0.72 | 0.47 |

The fine span at slow is just short of the three coarse steps that the plan asks for, while the fine LSB at fast is just within 0.5 MHz. Both follow the fine unit's size, and at the regulated swing they cannot both hold with margin against the present coarse step. A smaller coarse unit would restore the span at the cost of range at the low end, where the fast corner has about 90 MHz to spare. Kvp is about 10% above 100 MHz/V at every corner.

The slow corner has the smallest swing, because the coil's Q is 7.4 at 125 C and the full tail at some codes only just exceeds what the regulated amplitude needs. The row takes the larger of the simulated device voltages and the varactor bound (the tank's highest voltage less 0.25 V). At tt the bound sets it, while the simulated devices reach 1.33 V. The start-up overshoot is printed apart and is not covered by the row.

The start-up loop gain, gm/2 of the pair over the tank conductance at resonance with every coarse and fine cap on and the full tail, is 3.78 at slow, 5.57 at tt and 7.39 at fast (an AC run at the DC operating point, plain ngspice). startup_ns is the time from a 4 fC kick, with every coarse and fine cap on, to 90% of the settled swing. At the slow corner that is start-up at ss, 125 C and 1.14 V from the full tail.

The vco_drift bench holds coarse 16 and fine 128 and changes only the temperature, with ibias, the div2 bias and the mmd_cml bias from the bias block.

| figure | tt | slow | fast |
|---|---|---|---|
| drift_mhz (-40 C less 125 C) | -7.6 | -11.3 | -4.7 |
| drift_fine_lsb | 18.1 | 30.6 | 9.8 |

drift_fine_lsb is the magnitude, so that a cold oscillator running slower than a hot one cannot pass the row by being negative. The row holds at tt only.

## Tail noise

The tail's noise at the tank comes from a .noise run at the DC operating point with the bias block feeding ibias, outp and outn held at vdd through 0 V sources, and the output taken as the sum of their currents. The loop is idle there, so the tail carries its full current (6.9 mA at tt) and the figures are an upper estimate for the regulated tail of about 2.5 to 3.5 mA. The amplitude loop also suppresses low-frequency tail noise by its own loop gain, which this run does not include.

| offset | 10 kHz | 100 kHz | 1 MHz | 10 MHz | 100 MHz | 9 GHz |
|---|---|---|---|---|---|---|
| tt, nA/rtHz | 13.8 | 5.25 | 1.25 | 0.52 | 0.14 | 0.023 |
| slow, nA/rtHz | 11.9 | 4.58 | 1.05 | 0.46 | 0.12 | 0.024 |
| fast, nA/rtHz | 14.3 | 5.45 | 1.44 | 0.55 | 0.15 | 0.022 |

With an ideal 50 uA reference in place of the bias block the tail noise is 1.00 nA/rtHz at 1 MHz, so above about 1 MHz the remainder is the tail path's own flicker and the bias block does not dominate. Below the 330 kHz filter corner the bias block and the first mirrors pass unfiltered, but that range lies well inside the 2 MHz loop bandwidth. For the jitter budget, a 50 uA step of extra current at the tail node moved the settled frequency by -0.83 MHz at tt, coarse 16 and fine 128 with the loop closed (plain ngspice), a pushing of about 16.5 MHz/mA. With 1.25 nA/rtHz at 1 MHz that is a frequency noise of about 21 Hz/rtHz, or about -97 dBc/Hz at 1 MHz from the tail alone. The pushing comes from one code and one step size, so this is an estimate.

## Size and current

| block | MOS instances | devices counting multipliers | other |
|---|---|---|---|
| vco | 16 | 152 | 8 rppd, 7 cap_cmim, 4 wire caps |
| coil | 0 | 0 | 2 L, 2 R, 2 C |
| coarse_bank | 25 | 51 | 10 cap_cmim, 10 rppd (62 units each) |
| fine_bank | 32 | 578 | |
| varactor | 2 | 2 | |

The oscillator draws 2.68 mA at tt in regulation, against about 7.1 mA of full tail at start-up.

## Bench

The bench instantiates the vco with div2 and mmd_cml on the tank, each on its own supply and 50 uA bias. mmd_cml is held at divide by 2 (p and modin low). The div2 outputs carry 15 fF each for the lane buffers and the mmd_cml output 20 fF for the next cell. vp is held at vdd/2 through 50 ohm with 0.6 pF.

There is one transient for each coarse code. A 0.4 pC kick across the tank starts it, and the amplitude loop then takes about 8 ns to settle. The fine code steps from 0 to 128 to 255 at 11.5 and 14.4 ns, and eight periods are measured in a window after each step (from 9.0, 11.9 and 14.8 ns, 2.5 ns long). The gate stress is read in the same runs, once from 9 ns to the end and once before 9 ns for the start-up. A run at coarse 31 and fine 255 with a 4 fC kick gives the start-up time, and a last run at coarse 16 and fine 128 steps vp from 0.5 to 0.7 V for Kvp. The time step is at most 4 ps, about 50 a cycle. When any window holds fewer than eight periods (below 3.45 GHz) its measure fails and the bench prints no figures. With trap integration at this step the absolute frequency reads about 0.08% low against a 1 ps step. The offset cancels in every difference. A corner takes about 8.5 minutes.

The vco_drift bench uses the same circuit and windows and runs three transients at coarse 16 with the fine code stepped as above, at the corner temperature, at -40 C and at 125 C. drift_mhz is the fine 128 frequency at -40 C less that at 125 C, and drift_fine_lsb divides its magnitude by the LSB of the run at the corner temperature.

The vco_start bench holds coarse 0 and fine 0, steps ibias on at 1 ns with a seeded 2 uA rms offset current across the tank, and runs for 1.6 us. It prints the worst gate voltage of the whole start (startup_peak_v), the swing at the end and the time to 90% of it.

The gate-stress and start-up measurements of the bench are tested on stub waveforms in tests/test_vco_gate_stress.py and tests/test_vco_startup.py, and those of vco_start in tests/test_vco_start.py.

## Crossings

At ss transistors with bcs passives, 125 C and 1.14 V the lowest frequency was 4.379 GHz, 29 MHz short of the range. A coarse unit of 3.18 um square instead of 3.1 um gave 4.328 GHz there in a run on a branch, and moved coarse 21 at fine 207 down by 41 MHz at tt, so it waits for the loop presets to move with it (note 'VCO: the low end at ss transistors with bcs passives'). Overlap, fine span and regulated gate stress held at all four crossings of the ranges (`make crossings`, note 'Corners: the block benches at the crossings of the ranges').
