# VCO: the low end at ss transistors with bcs passives

At ss transistors with bcs passives, 125 C and 1.14 V (the crossing slow_bcs) the lowest frequency, at coarse 31 and fine 255, was 4.379 GHz against at most 4.35. The bcs MIM has 0.9 of its typical capacitance, and the coarse bank's MIM is close to half of the 465 fF across the tank at the bottom of the range. The last band therefore sits 5.5% above the slow sign-off corner's (4.152 GHz with wcs passives). The top of the range has about 490 MHz to spare at every corner, so the fix is to add capacitance at the low end.

We reproduced the miss with `make layout` and `nice -n 19 signoff sim signoff/crossings/crossings.toml vco --corner slow_bcs -j 1 --out build/x_vco` on 18cac62 (schematic): 4.3793 GHz, the figure of note 'Corners: the block benches at the crossings of the ranges'.

## Attempts

To reach about 4.33 GHz the tank needs about 11 fF more across it at coarse 31 and fine 255 at slow_bcs (2.3%). We also want the band that holds the lock word to stay put, because the lock bench's pre-runs and the model benches start from coarse 21. Each option was tried first in a probe deck made from the bench's own run deck at that corner (build/x_vco/spec/vco/slow_bcs/run.sp and its tt twin), which runs only coarse 31 at fine 0, 128 and 255 and coarse 21 at fine 0, 207 and 255 with the bench's windows (`nice -n 19 ngspice -b`, schematic, about 20 s). At 3.1 um the probe gave the bench's 4.3793 GHz exactly.

| attempt | slow_bcs, coarse 31, fine 255 (GHz) | tt, coarse 21, fine 207 (GHz) | move at tt (MHz) |
|---|---|---|---|
| none, unit 3.1 um square | 4.3793 | 4.4661 | |
| 1: fixed 12.2 fF cap_cmim (2.8 um square) across the tank | 4.3258 | 4.4058 | -60.4 |
| 2: coarse unit 3.2 um square | 4.3157 | 4.4145 | -51.6 |
| 3: coarse unit 3.18 um square | 4.3279 | 4.4250 | -41.1 |

A fixed cap moves every band by the whole amount. A larger unit adds capacitance in proportion to the code, so for the same gain at coarse 31 it moves coarse 21 about two thirds as far.

Rescaling single bits cannot hold coarse 21. Code 21 sets bits 4, 2 and 0 and code 31 adds bits 3 and 1, so the extra 2.5 units or so would have to go into bits 1 and 3 alone. The step from code 15 to code 16 (bit 4 against bits 0 to 3) would then go negative. Holding coarse 21 with a uniformly larger unit would take a unit about 28% larger and a coil about 9% smaller, which cuts the tank's impedance where the slow corner's swing already has little to spare. We did not try it.

## Proposed fix, not yet in the circuit

The third attempt makes the coarse unit a 3.18 um square cap_cmim (15.7 fF against 14.9 fF at typical, from an AC run of the two caps), with the switch and resistors unchanged, so the bank stays exactly binary. The change was made and run on a branch only. circuits/coarse_bank.sp still has the 3.1 um unit, because the change moves the lock band by 41 MHz (below) and the presets of the lock, cycles, loop and model benches have to move with it, which takes a whole sign-off run to check.

The full bench with the new unit ran only at slow_bcs, `nice -n 19 signoff sim signoff/crossings/crossings.toml vco --corner slow_bcs -j 1` (schematic). The machine was shared with a CI run at the time. The full run at fast before the change and the one at tt after it stopped at signoff's 30 minute time-out with 6 and 2 CPU minutes done, and we stopped the ones at slow and slow_cold for the same reason. At the other corners we therefore ran the bench's own deck for that corner with the coarse sweep cut to codes 0, 15, 16, 30 and 31 and without the start-up and Kvp runs (`nice -n 19 ngspice -b`, schematic). These probe figures take overlap and span from the pairs 15 and 16 and 30 and 31 only. At slow_bcs the whole sweep's smallest span (3.548, at code 23) lay 0.04 below the smaller of those two pairs.

| corner | run | fmin_ghz | fmax_ghz | band_overlap_mhz | fine_span_steps | gate_stress_v |
|---|---|---|---|---|---|---|
| tt | before, bench | 4.2192 | 5.2200 | 62.0 | 3.807 | 1.397 |
| tt | after, probe | 4.1699 | 5.2105 | 58.7 | 3.593 | 1.397 |
| slow | before, bench | 4.1525 | 5.2494 | 47.4 | 2.961 | 1.318 |
| slow | after, probe | 4.0991 | 5.2396 | 44.4 | 2.782 | 1.318 |
| fast | before, bench | timed out | | | | |
| fast | after, probe | 4.2173 | 5.1581 | 75.2 | 4.757 | 1.465 |
| slow_cold | before, crossings note | 4.172 | 5.232 | 40.5 | 2.70 | 1.38 |
| slow_cold | after, probe | 4.1203 | 5.2232 | 37.5 | 2.588 | 1.376 |
| fast_hot_low | before, crossings note | 4.259 | 5.171 | 73.5 | 4.67 | 1.27 |
| fast_hot_low | after, probe | 4.2119 | 5.1611 | 70.0 | 4.363 | 1.271 |
| slow_bcs | before, bench | 4.3793 | 5.3448 | 61.1 | 3.784 | 1.292 |
| slow_bcs | after, bench | 4.3279 | 5.3339 | 57.6 | 3.548 | 1.292 |
| fast_wcs | before, crossings note | 4.045 | 5.057 | 61.5 | 3.80 | 1.52 |
| fast_wcs | after, probe | 3.9985 | 5.0487 | 58.2 | 3.611 | 1.518 |

The before runs at tt, slow and slow_bcs are on 18cac62. The crossings note's figures come from commit 636785c, and our run at slow_bcs gave the same figures on 18cac62. The probe's gate stress is the larger of the simulated devices and the varactor bound over its five codes, and in every bench run of this note the largest value of a code came from code 0.

The other figures of the full bench at slow_bcs:

| figure | before | after |
|---|---|---|
| kvp_mhz_per_v | 124.6 | 122.6 |
| fine_lsb_mhz | 0.403 | 0.394 |
| coarse_step_mhz | 27.6 | 28.9 |
| swing_v | 0.801 | 0.797 |
| ivdd_ma | 2.82 | 2.85 |
| gate_stress_start_v | 1.751 | 1.747 |
| startup_ns | 0.68 | 0.69 |

Every row holds with margin. The fine span falls by about 6% with the larger step, and its smallest value is at slow_cold (2.59 at the probe's codes, against at least 1.5).

## The lock band

At tt the frequency at coarse 21 and fine 207 moves from 4.4661 to 4.4250 GHz (probe decks, schematic), 41 MHz down. The fine LSB there is about 0.38 MHz, so the lock word stays in coarse 21 but about 109 fine codes lower. The lock bench's start code of 151 (extracted quadgen) would then be about 42, still inside the bank's 16 to 239, and costs a third pre-run until it is moved. At slow the oscillator moves by about the same amount (39.5 MHz at coarse 16 and fine 128 in the probe), so the cycles bench's start code there (74) falls below the bank and its search will step to coarse 20. The presets of the lock, cycles, loop and model benches were not changed, and none of those benches was run with the larger unit.

The vco_drift bench and the tail noise run were not repeated.
