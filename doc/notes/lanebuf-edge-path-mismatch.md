# Lane buffer mismatch on the rising-edge path

The quadrature spacing is measured on rising edges only, so what matters is the spread of the lane delay for the rising edge at out. That edge runs through the pair device on inp (a falls), the self-biased inverter PMOS (b rises), the predriver NMOS (d falls) and the driver PMOS (out rises). At the slow corner every stage is slow. The div2 outputs are nearly sine waves at 5 mV/ps, and each stage took 55 to 65 ps. The lane delay from the div2 crossing to the sampler was about 260 ps, so a current error of 2% in one stage moves the edge by more than a degree.

## Sensitivity split

Switching mismatch off on groups of devices changes the draws of the others, so those splits (see "Lane buffer with a DC-coupled input pair") did not add up. Instead we ran the quad deck at slow without mismatch and offset one device of lane 0 at a time by one sigma, either in threshold (a source in series with its gate, of the kit's 3.9 mV um for NMOS and 2.2 mV um for PMOS over the square root of its area) or in length (plus 2 nm). The shift of the ck270 to ck0 spacing, times the square root of the number of instances in the group, gives each group's share of the lane delay sigma.

The second column is the doubled chain of the design below, still with the 6u pair on a 96u/2u tail.

| group (rising-edge path in bold) | old lane, deg | doubled chain, deg |
|---|---|---|
| bias diode | 0.18 | 0.08 |
| **pair, inp side** | 0.16 | 0.18 |
| **mirror, output side** | 0.15 | 0.21 |
| self-biased inverter NMOS | 0.14 | 0.10 |
| **self-biased inverter PMOS** | 0.69 | 0.39 |
| **predriver NMOS** | 0.53 | 0.48 |
| **driver PMOS** | 0.43 | 0.17 |
| lane delay sigma, groups above | 1.04 | 0.70 |

The old lane gives 1.46 degrees of spacing sigma from the lanes alone, against 0.44 from div2, where the four clock devices dominate. The inverter, predriver and driver, not the pair, set the error. For the predriver NMOS the threshold matters and the length hardly does, because b rises at only 7 to 11 mV/ps. For the inverter PMOS and the driver PMOS the 2 nm length error of each instance matters most.

## Design

The new lane keeps the topology and doubles the chain, with every device on the edge path split into more instances of half the width:

| stage | old | new |
|---|---|---|
| bias diode and tail | 4u/1u, 48u/1u, 600 uA | 8u/2u, 144u/2u, 900 uA |
| pair | 6u/0.26u a side, one instance | 9u/0.26u a side, three instances |
| mirror | two 6u/0.26u a side | six 3u/0.26u a side |
| coupling and feedback | 150 fF, 20 kohm | 294 fF, 10 kohm |
| self-biased inverter | two 3u/6u | eight 1.5u/3u |
| predriver | four 1.5u/3u | eight 1.5u/3u |
| driver | four 2.5u/5.2u | sixteen 1.25u/2.6u |

Over mismatch samples 1 to 8 at slow and 0.3 V a side, the RMS deviation of the spacings fell from 1.58 to 1.07 degrees, and the worst sample from 3.79 to 2.22 degrees. The supply current at slow rose from 7.2 to 9.6 mA.

## Results

The sign-off runs without mismatch are `signoff sim signoff/vestigespur.toml quad --corner CORNER -j 1 --samples 0 --out build/work/quad3/final_CORNER0`. The mismatch samples are plain ngspice runs of the same deck with the kit's mismatch libraries and the sample's seed, cut to the 0.3 V quadrature window. This harness reproduced the sign-off figures of slow sample 8 of the old lane to the last digit.

| corner | error_deg without mismatch | duty_err_pct | fmax_ghz | ivdd_ma | error_deg, mismatch at 0.3 V |
|---|---|---|---|---|---|
| tt | 0.006 | 1.66 | 8 | 11.45 | 0.62 to 2.16, samples 1 to 5 |
| slow | 0.012 | 0.78 | 7 | 9.71 | 0.53 to 2.22, samples 1 to 12 |
| fast | 0.009 | 1.08 | 8 | 12.98 | 1.32 and 2.02, samples 2 and 3 |

The 12-sample sign-off runs came afterwards (`signoff sim signoff/vestigespur.toml quad --corner CORNER -j 2 --out build/work/quad3/lead_CORNER`, schematic, about 21 minutes a corner on two cores):

| corner | error_deg, 12 samples | worst sample | duty_err_pct | fmax_ghz | ivdd_ma |
|---|---|---|---|---|---|
| tt | 0.26 to 2.00 | 12 | 1.64 to 1.89 | 8 | 11.41 to 11.45 |
| slow | 0.55 to 2.22 | 4 | 0.75 to 1.28 | 7 to 8 | 9.68 to 9.71 |
| fast | 0.56 to 1.89 | 4 | 1.04 to 1.31 | 8 | 12.93 to 12.98 |

At tt the duty error of samples 1 to 5 is 1.46 to 1.78%, a little above the 0.98 to 1.57% of the old lane. At slow the 8 GHz step fails on swing (0.19 V against 0.2 V), so fmax_ghz is 7, with 1 GHz of margin on the div2_fmax row. Slow sample 1 with both drives gave 1.30 degrees at 0.3 V and 1.00 at 0.75 V. The supply current is 2.3 to 3.1 mA above the old lane at every corner.

## Design failures

All of these were plain ngspice runs of the deck that `signoff sim signoff/vestigespur.toml quad --corner slow -j 1 --samples 0 --out build/work/quad3/slow0` generates, with the lane under test in place of the cells and the run cut to the 0.3 V quadrature window.

Doubling the tail alone (96u/1u) did not change the inverter or predriver shares. The tail node sat at 0.06 to 0.10 V at slow, so the tail was in triode and the pair output a slewed at the same 7 mV/ps.

A lane with the inverter and predriver at four times their old size and 600 fF of coupling slowed a to 3 mV/ps and b to 5 mV/ps, so the predriver NMOS share stayed at 0.38 degrees. With the 20 kohm feedback the self-bias time constant was 12 ns, which left 0.18 degrees of spacing error without mismatch at the 10 ns start of the measurement.

AC coupling the predriver with its own 20 kohm feedback, so that its threshold no longer had to match the inverter, left the predriver NMOS at 0.49 degrees and raised the inverter NMOS to 0.29. Its share comes from the drive current of the falling d edge, not from the threshold offset.

Doubling only the predriver NMOS, to speed the d edge that matters, moved the duty cycle to 57.1% at slow.

A 12u pair on a 1.2 mA tail (RMS 1.04 degrees) lowered the div2 swing at slow, and the 7 GHz step failed with 0.149 V of differential swing against the bench's 0.2 V, although the divider advanced by exactly 40 input cycles. The quad bench printed fmax_ghz = 6, at the limit of the div2_fmax row, so the pair went back to 9u.

## fmax with the 8u/0.4u pair

With the 8u/0.4u pair of the earlier lane, the deck at slow passes the 4.8, 6.0 and 7.0 GHz steps and prints fmax_ghz = 7 in plain ngspice. At the 8 GHz step the divider does fail: fewer than 21 rising crossings of i minus ib fall inside the step, so `meas tran tb when v(di)=0 rise=21` fails out of interval. The bench handles that as a failed step, but ngspice reports the failed measure as an error, and the sign-off tool voids a run with a failed measure that is not listed in the bench's may_fail. That is why no fmax_ghz came out. The divider was well above the 6 GHz row. The quad bench now lists ta and tb, the step's two crossings, in may_fail, so the search ends on the failed step and prints the last step passed. A divider that fails the first step still prints no fmax_ghz, and its row fails as unmeasured. No run of the sign-off tool has yet had a step fail on its crossings since then.
