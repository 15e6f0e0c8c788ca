# Corners: the block benches at the crossings of the ranges

The sign-off corners pair slow transistors with wcs passives, hot and at low supply, and fast transistors with bcs passives, cold and at high supply. The specification's ranges allow other combinations, so each block's shortest bench was run once, outside CI, at four crossings:

| crossing | transistors | passives | temperature | supply |
|---|---|---|---|---|
| slow_cold | ss | wcs | -40 C | 1.14 V |
| fast_hot_low | ff | bcs | 125 C | 1.14 V |
| slow_bcs | ss | bcs | 125 C | 1.14 V |
| fast_wcs | ff | wcs | -40 C | 1.26 V |

The command was `make crossings JOBS=6` on commit 636785c, which runs `signoff sim signoff/crossings/crossings.toml` on the ten benches below at the four crossings, with quadgen extracted from its layout and every other block from its schematic. The figures were read from each run's log in build/crossings/spec. No mismatch is applied, so the quad and comparator rows give the nominal block.

## What held

| bench | figure (row) | slow_cold | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| vco | highest frequency, GHz (at least 4.57) | 5.232 | 5.171 | 5.345 | 5.057 |
| vco | band overlap, MHz (at least 0) | 40.5 | 73.5 | 61.1 | 61.5 |
| vco | fine span, coarse steps (at least 1.5) | 2.70 | 4.67 | 3.78 | 3.80 |
| vco | regulated gate stress, V (at most 1.65) | 1.38 | 1.27 | 1.29 | 1.52 |
| dtc | range, ps (at least 230) | 392.0 | 283.9 | 292.4 | 403.3 |
| pfdcp | reference spur, dBc (at most -40) | -60.9 | -63.9 | -56.3 | -59.8 |
| pfdcp | pump mismatch, % (at most 3) | 0.58 | 1.70 | 2.20 | 0.34 |
| pfdcp | held vp against vdd/2, mV (within 10) | 0.02 | 0.32 | 0.01 | -0.10 |
| pfdcp | ripple at the sample over its slope, ps (at most 0.45) | 0.018 | 0.415 | 0.134 | 0.117 |
| refbuf | delay, ps, and duty, % | 195, 49.9 | 131, 49.8 | 190, 49.9 | 116, 49.9 |
| adc_comparator | input noise, mV rms | 0.16 | 0.40 | 0.29 | 0.18 |
| quad | quadrature error, deg (at most 3), nominal | 0.11 | 0.08 | 0.06 | 0.12 |
| quad | duty-cycle error, % | 0.73 | 2.41 | 0.83 | 1.04 |
| quad_fmax | divide-by-2 highest input frequency, GHz (at least 4.8, project 6.0) | 6 | 6 | 6 | 7 |
| mmd | highest frequency, GHz | 5.89 | 6.52 | 5.92 | 9.15 |

The oscillator at fast_wcs overshoots to 2.10 V when the vco bench kicks it with its tail already at full current. Started from the arrival of ibias, as the chip starts it, the vco_start bench gave 1.34 V there and 1.17 V at slow_bcs (note 'VCO: start-up overshoot and the tail filter as a soft start'). The pump's ripple at fast_hot_low, 0.415 ps, leaves little margin.

## What missed

| bench | figure (row) | slow_cold | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| vco | lowest frequency, GHz (at most 4.35) | 4.172 | 4.259 | **4.379** | 4.045 |
| dtc | INL, ps (at most 1, project) | **1.84** | **1.12** | 0.59 | 0.21 |
| dtc | delay in a run of edges against the idle sweep, ps | **393.3** | 3.7 | 6.9 | 8.8 |
| adc | code error, LSB (at most 1, project) | **3** | **3** | 1 | 1 |
| mmd | count at 29, 30 and 31 (1, project) | 1 | 1 | **0** | 1 |
| bias | every output within 40 to 60 uA (1, project) | 1 | 1 | **0** | **0** |

**Oscillator, slow_bcs.** The low capacitance of the bcs cap_cmim with the slow transistors leaves the last coarse band 29 MHz above 4.35 GHz at fine 255. The coarse bank has no spare capacitance at the bottom of the range. The fix is a larger last step of the coarse bank or a little more fixed capacitance with a band moved up at the top, where the highest frequency has 490 MHz to spare at every crossing. A coarse unit of 3.18 um square instead of 3.1 um puts the lowest frequency here at 4.328 GHz, but it is not in the circuit yet, since every loop preset moves with it (note 'VCO: the low end at ss transistors with bcs passives').

**DTC, slow_cold.** In the run of edges at the reference spacing the delay differed from the idle sweep by 393 ps, about the whole range. That was the bench's. Its divider cell woke one clock late at this crossing, which put every code change of the sequence run 30 ps before an input edge, and with the cell held in the operating point the error is 3.0 ps (note 'DTC bench: the sequence run out of step at the slow and cold crossing'). The idle sweep itself works (392 ps of range, 1.84 ps INL, the S-shaped error of note 'DTC: INL above 1 ps at the crossings'), and that INL comes from the comparator's delay. The constant-slope DTC that is to replace this one (pending: dtc_constant_slope) must be run here first.

**ADC, slow_cold and fast_hot_low.** Three codes of error at the two crossings that pair the supply of 1.14 V with a temperature opposite to the sign-off corner's, against one at the sign-off corners. The residual kick and switch charge of note 'ADC: code error at the slow and fast corners' move with temperature.

**Divider, slow_bcs.** With the drive at 0.3 V a side the first CML cell gave no output edge. At 0.75 V a side it counted every cycle at 29, 30 and 31. The oscillator's regulated swing at this crossing is 0.40 V a side (vco bench), so the loop itself keeps some drive above the bench's lower end, but the bench's own case fails.

**Bias.** The core started from the supply ramp and from the held zero state in every run. The misses are the bench's current window: at slow_bcs the outputs settle at 60.3 uA in the bench's -40 C runs, and at fast_wcs they reach 39.9 uA by 3.5 us in its 125 C runs. The beta multiplier's current goes as the inverse square of the rppd resistance, so the bcs and wcs ends of the resistor move it by about 20% against its target.

Each miss stands in signoff/pending under a key that starts with crossing_, with these figures.
