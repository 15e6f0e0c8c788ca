# Constant-slope DTC: first attempt, not in the loop

The DTC in circuits/dtc.sp is still the first cut, whose code switches the ramp's load, so its slope at the trip point falls from 2.5 mV/ps at code 0 to 1 mV/ps at code 255 (R16). A constant-slope replacement was designed and benched, and it is not merged, because it misses its linearity targets by more than the first cut and it would put the lock bench at risk.

The attempt charged a fixed load with a cascoded 650 uA copy of the bias block's vbg-over-rppd current up to a fixed trip level (a copy of the bias current through rppd, decoupled by 3.7 pF). The code only set the start level: after each trip the share switches opened, the plates of the bits set to 1 were emptied in a load window about 0.7 ns after the trip, and when the hold ended the charge of the kept plates spread over the whole ramp load. The plates kept the level the ramp had reached when it was cut off, so no reference node was loaded by the DAC, but about a quarter of the range then followed the comparator's overshoot rather than R times C, which is not the vbg-derived reference that R27 asks for.

Results on the schematic, dtc bench with 77 edges at 6.667 ns and 40 codes including every major carry:

| corner | range, ps | LSB, ps | INL, ps | error under alternating and random codes, ps | slope at the trip, mV/ps | supply, mA |
|---|---|---|---|---|---|---|
| tt | 350.8 | 1.376 | 2.48 | 6.15 and 5.65 | 0.705 | 0.741 |
| slow | 447.5 | 1.755 | 3.78 | 8.8 and 8.3 | 0.553 | 0.687 |

The fast corner and the two crossings were not run on the final circuit. The jitter estimate at tt (.noise over the measured slope, plain ngspice) was about 0.69 ps, 0.62 ps of it from the comparator, against 0.2 ps.

The delay depended on the previous few codes: code 0 after a high code came about 5.8 ps late, and the effect lasted about 10 ns. With edges 5 ns apart an earlier version had given 0.92 ps INL and 1.6 ps of sequence error, so the error grows with the spacing of the edges. Three causes were suspected and not separated: the cut-off level on the plates, the trip node disturbed by the comparator between edges, and the ramp source's bias nodes kicked at every start and stop. The next attempt should load the plates from a buffered vbg-derived tap as the plan says, and pin the ramp and the plates in the lock bench's start state, since they float in its operating point.

The attempt's circuit and benches are not in the tree. The open item stands in signoff/pending as dtc_constant_slope.
