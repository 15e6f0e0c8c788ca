# SAR ADC

The converter samples the proportional node vp onto a capacitor, samples vref onto a matched capacitive DAC, and lets the logic run a binary search by moving the DAC side. Both inputs pass through an RC pole near 1.2 GHz ahead of their sampling switches, which keeps the tank's ripple at twice the oscillator frequency off the sample. The comparator is a StrongARM (circuits/strongarm.sp) followed by a latch, and the logic reads its decision one reference edge after setting each word. The window is 64 mV about vref with a 1 mV LSB, and cmp is 1 when the sampled vp lies above the threshold of the current word.

## Thresholds

The threshold of word w (d5..d0, d0 the LSB) is

    vref - 32 mV + (w + 0.5) mV

so that the search result is the code, 0 below the window and 63 above it. The logic uses words 0 to 62 only.

The DAC is built on vn, the node that holds vref. It has two groups of unit capacitors (2.12 um cap_cmim, about 7 fF) in the ratios 4, 2, 1:

| bits | capacitors | bottom plate when the bit is set |
|---|---|---|
| d5, d4, d3 | 4, 2, 1 units | t8 |
| d2, d1, d0 | 4, 2, 1 units | t1 |
| offset | 4 units | t8 while tracking, ground while converting |
| quarter step | half a unit | th while tracking, ground while converting |
| fill | 9 units | ground |

The taps t8, t1 and th come from an rppd ladder fed with 50 uA mirrored from ibias, with t8 = 8 t1 = 16 th, and t8 and t1 carry 15 pF each. A bit that is clear, and every bit while tracking, has its bottom plate on ground. Each bit drives its tap switch and its ground switch from a cross-coupled NOR pair, so the two are never on together and the tap is never shorted to ground while a bit changes.

The sampling side has the same 27.5 units, grouped as on the DAC side (4, 2, 1, 4, 2, 1, 4 and a half unit on always-on 6u bottom-plate switches with dummy junctions, and 9 units straight to ground). Both held nodes then see the same capacitance, the charge that the two sampling switches inject cancels, and the comparator kick moves both alike.

Nominally the quarter step would be half an LSB up. The held difference comes out about 1.3 mV below vp - vref, most of it because vp is still recovering from the charge the sampling capacitor shares with it, and the comparator trips near -0.4 mV. A quarter LSB down then puts the thresholds near the formula above.

The LSB is t1 times one unit over the whole capacitance on vn. The taps move by under 1.3% over the corners, although vbg moves by +4.7% and -6.5%. What moves the LSB is the MOS capacitance on vn (the comparator pair's overlap and the switch junctions, about 5 units' worth) against the MIM units, which follow the cap corner by 10%. The DAC step is about 1.5% larger at the slow corner and 3% smaller at the fast one than at tt.

## Timing

Everything runs on the reference clock ref. Times are after the ref rising edge.

| event | time at tt |
|---|---|
| logic changes sample and the word | about 0.3 ns |
| refd rises (ramp of 25 uA into XCR, then two inverters) | about 1.7 ns |
| track flip-flop captures sample on refd, switch opens or closes | 2.01 ns |
| comparator evaluates on refd, cmp valid | about 1.9 ns |
| ref falls, refd falls, comparator precharges | 3.3 ns |

The switch therefore closes at t(k-1) + 2 ns and opens at t(k) + 2 ns when the logic holds sample for the cycle between edges k-1 and k. The delay is a ramp current times a capacitor against an inverter threshold, so it moves with the bias current and the cap corner. It has to stay after the pump pulse (at most 1.5 ns) and well before the next edge.

Three details matter for accuracy:

- The DAC enters its track state when sample rises, before the switch closes, and leaves it only after the switch has opened (dg, dgb from a non-overlapping NOR pair, with trkd delayed behind trk). The DAC charge then never flows into vref, whose source impedance is 60 kohm.
- The comparator skips the refd edges at which the switch closes and opens (enable latched by dlhq while refd is high). It never kicks vp through a closed switch, and the kick of a decision never lands on a node that is being sampled.
- The StrongARM tail is precharged to vdd along with the other internal nodes. The input pair is then off between decisions, and the held nodes come back to the same voltage after every comparison.

## Input poles

vp reaches the sampling switch through 1.35 kohm of rppd with 97 fF of cap_cmim at the switch (node vpf). vref reaches its switch through the same pair (node vrf), so the two switches see the same source when they open. With the tank running, the ripple on vp at twice the oscillator frequency is about 51 mV peak to peak in the pfdcp bench. With the pole and the 2u switches, the ripple left at the sample is 0.037 mV at tt, 0.017 mV at the slow corner and 0.10 mV at the fast one. Over the held sample's timing slope (0.47, 0.43 and 0.50 mV/ps) that is 0.079, 0.040 and 0.21 ps (sample_ripple, pfdcp bench). With 4u switches the fast corner reached 0.34 ps, which is why the switches are no wider.

## Comparator

The StrongARM has a 24u/0.5u input pair, 2u/0.26u latch devices and a 2.75u tail. The pair sets most of the offset and the noise. The long latch devices keep their own mismatch small, and the small tail slows the kick and lengthens the integration, which brings the noise under 0.3 mV at the slow corner. The pair's gate capacitance divides the DAC steps, so the ladder was scaled with it to keep one code per millivolt at tt.

## Ports

| port | direction | meaning |
|---|---|---|
| vp | in | proportional node, sampled |
| vref | in | vdd/2 from the bias block |
| ref | in | reference clock |
| sample | in | high for one reference cycle, tracks while high |
| d0 to d5 | in | DAC word from the logic, d0 the LSB |
| cmp | out | 1 when the sampled vp is above the threshold |
| ibias | in | 50 uA from the bias block, into XMB0 |
| vdd, vss | supply | |

The load on vp is the 97 fF filter cap through 1.35 kohm at all times, and the 190 fF sampling capacitor behind it through a 2 um transmission gate while sample is high. The subcircuit sets `.ic` on its two held nodes because they float at DC when the switch is open. A deck that runs .ac or .noise with sar_adc in it needs `option rshunt=1e12` to find its operating point.

## Testbench

The adc testbench runs nine conversions, nine reference cycles apart, with vp from 40 mV below to 40 mV above vref through 7.5 kohm and 0.6 pF. The ADC is fed by the bias block, ref comes from a 50 ohm source with 200 ps edges, and sample and the DAC word come from sources through kit inverters. Each conversion tracks with word 31, keeps word 31 for the MSB comparison, then steps through six words around the expected code. The code is the lowest of those words plus the number of comparisons that found vp above. An MSB decision that disagrees with the code by more than two codes counts as an error of 32.

The adc_comparator testbench measures the comparator alone, with the output inverters and latch of the converter. Its offset comes from a ramp of 0.5 mV per decision on one input, and is the midpoint between the last input that read low and the first that read high. The adc_offset row runs it on 12 mismatch samples at each corner. The noise is an estimate. A second StrongARM is held in its integration phase (clock high, outputs tied to vdd through noiseless 200 ohm resistors), .noise gives its input-referred density, and the density is integrated with the window of the measured integration time (sinc squared). It is not a transient noise simulation.

## Results

| figure | tt | slow | fast |
|---|---|---|---|
| code_err_lsb | 1 | 1 | 1 |
| sample_delay_ns | 2.00 | 2.39 | 1.69 |
| ivdd_ma (bias block and ADC) | 0.679 | 0.631 | 0.720 |
| offset_mv, 12 mismatch samples | -2 to 3.5 | -2 to 4 | -2 to 3.5 |
| noise_mv, 12 mismatch samples | 0.21 to 0.22 | 0.29 to 0.30 | 0.17 to 0.18 |

The first three rows come from `signoff sim signoff/vestigespur.toml adc --corner CORNER` and the last two from the adc_comparator bench in the same way. At tt the bias block and the ADC together take 0.81 mW.

The converted codes at the three corners, for the test points of the testbench, are:

| expected | 0 | 3 | 14 | 25 | 32 | 41 | 52 | 60 | 63 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 3 | 14 | 24 | 32 | 41 | 52 | 60 | 63 |
| slow | 0 | 3 | 13 | 24 | 32 | 41 | 51 | 59 | 63 |
| fast | 0 | 2 | 13 | 24 | 32 | 41 | 53 | 61 | 63 |

The margin is thin. Each corner has points one code off, and the fast corner reads low at the bottom of the window and high at the top because its LSB is about 3% short (see the note on the code error at the slow and fast corners).

Without mismatch the offset figure is zero by symmetry.

## Known limits

The sampling capacitor keeps the previous sample, and closing the switch shares that charge with vp. With 7.5 kohm and 0.6 pF on vp, about 10% of the change of vp since the previous conversion is still missing at the sampling instant. The testbench steps vp by 7 to 12 mV between conversions, which costs about one LSB, and the quarter step is set for that. In lock the steps are a few millivolts of either sign, so there the thresholds sit up to about 0.7 mV lower than in the testbench.

The converter contains about 225 transistors, 146 of them in kit cells (the track flip-flop alone has 32, and the twelve NOR gates of the bit drivers 48). A custom flip-flop would cut that if the transistor-level loop runs too long.

## Crossings

At the four crossings of the ranges the code error was 3 LSB at ss, wcs, -40 C, 1.14 V and at ff, bcs, 125 C, 1.14 V, and 1 LSB at the other two (`make crossings`, note 'Corners: the block benches at the crossings of the ranges').

A sampling switch with a 4u PMOS whose well sits on the input side brought slow_cold to 2 LSB, but it moved the transistor loop, so it is not in the circuit (note 'ADC: code error at the slow_cold and fast_hot_low crossings').
