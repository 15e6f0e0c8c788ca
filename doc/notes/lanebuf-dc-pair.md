# Lane buffer with a DC-coupled input pair

Each lane buffer now takes both div2 outputs on an NMOS pair whose gates sit directly on the divider. The pair has a PMOS mirror load and a 600 uA tail mirrored 12:1 from the 50 uA lane bias. Its output a drives a self-biased inverter through 150 fF, and a predriver and a driver follow. The self-biased inverter centres itself on the average of a, so the duty cycle does not depend on where the pair output sits, and the predriver is a copy of that inverter (same length and N to P ratio) so that its threshold sits at the same level.

inp drives the output side of the pair, so a falls when inp rises and three inverting stages bring out back in phase with inp minus inn. The quadgen connections are those of the single-input lane (lane 0 takes i and ib, lane 2 ib and i, and so on), so every div2 output drives the inp of one lane and the inn of another, and the four outputs see the same load.

| stage | devices | why |
|---|---|---|
| tail | 4u/1u diode, 48u/1u | 600 uA, long so that the mirror error, which moves every lane edge, stays small |
| pair | 6u/0.26u NMOS | 1.6 um2 a side, the largest that still lets div2 divide at 8 GHz at slow |
| mirror | two 6u/0.26u PMOS a side | split so that the length errors average |
| coupling | 150 fF | about four times the inverter input |
| self-biased inverter | two 3u/6u at 0.13 um, 20 kohm | fast enough to keep its swing at the slow corner |
| predriver | four 1.5u/3u at 0.13 um | copy of the inverter in length and ratio |
| driver | four 2.5u/5.2u at 0.13 um | PMOS trimmed for duty into 50 ohm and 150 fF |

These are the sizes of the first version of this lane. The chain was later doubled and split into more instances, and the pair went to 9u a side, as described in "Lane buffer mismatch on the rising-edge path".

## Mismatch budget

We split the error of single mismatch samples by switching off device mismatch (mm_ok=0) on groups of devices in plain ngspice runs of the generated decks, at 0.3 V a side. Switching a group off also changes the draws of the other devices, so the figures below indicate the size of each part and do not add up exactly.

| design, sample | div2 only | pair, mirror and tail only | inverters and driver only | all |
|---|---|---|---|---|
| first version, tt sample 2 | 0.94 | | 3.23 (lanes only) | 3.34 |
| first version, tt samples 1 to 3 | | 1.23 to 2.04 | 2.65 to 3.36 | |
| final, tt sample 4, 0.3 V only | 1.11 | 1.51 | 1.25 | 3.08 |

In the first version (8u/0.4u pair, two 4u/8u inverters at 0.26 um after the coupling, a single-instance predriver and a two-instance driver), the inverters and the driver each added 0.7 to 1.4 degrees on their own in sample 1. Each stage adds a random delay of roughly its threshold error over its input slope, and the length error of 2 nm that the kit draws once per instance is 1.5% of a 0.13 um device. We removed the second inverter, split the mirror, the predriver and the driver into instances, and made the tail devices long. That gave 0.99 to 2.57 degrees over 12 samples at tt.

## Design failures

Removing the second inverter with a 0.13 um predriver left the duty cycle at 43.5% at tt without mismatch, because the predriver threshold no longer matched the self-biased inverter. Making the predriver a copy of that inverter in length and ratio brought it to 48.7%, and a driver PMOS of 5.2u in place of 5u brought it to 49.7% at slow (6u gave 53.9%).

With an 8u/0.4u pair the divider failed the 8 GHz step at slow and printed no fmax_ghz (`signoff sim signoff/vestigespur.toml quad --corner slow -j 1 --samples 0 --out build/work/quad2/slow0`). A 6u pair of the same length passed with at least 0.27 V of divider swing.

The design that met tt with 0.26 um inverters gave 6.5 to 8.7 degrees at slow in its first three samples (`signoff sim signoff/vestigespur.toml quad --corner slow -j 1 --out build/work/quad2/slow12`, stopped after three samples). Without mismatch at slow, the pair output swung only 0.16 to 0.74 V, the self-biased inverter output 0.30 to 0.71 V and the predriver output 0.17 to 0.94 V, so no stage reached the rails and each one had slow edges. The tail node sat at 0.10 to 0.15 V. With mismatch in the inverters and driver alone, sample 1 gave 20.9 degrees and a duty cycle of 60.7% in one lane. The self-biased inverter and the predriver are now at 0.13 um, and the pair and mirror at 0.26 um, which gave 1.28, 2.10 and 2.45 degrees in the same three samples.

## Results

These are from `signoff sim signoff/vestigespur.toml quad --corner CORNER -j 1 --out build/work/quad2/final_CORNER` on the schematic. The fast corner was run without mismatch only (`--samples 0`), because the 12-sample run did not fit in the time left.

| corner | error_deg, 12 samples | without mismatch | duty_err_pct | fmax_ghz | ivdd_ma |
|---|---|---|---|---|---|
| tt | 1.13 to 3.37 | 0.029 | 0.98 to 1.57 | 8 (all samples) | 8.66 to 8.70 |
| slow | 0.95 to 3.93 | 0.031 | 0.55 to 1.21 | 8 (all samples) | 7.34 to 7.37 |
| fast | not run | 0.015 | 0.24 | 8 | 9.85 |

The limit of 3 degrees is still missed at tt (samples 3 and 4 at 3.22 and 3.37) and at slow (samples 4, 8 and 10 at 3.62, 3.93 and 3.55). With the single-input lane buffer the same samples gave up to 3.90 at tt and 4.29 at slow. The divider passes every step to 8 GHz, and the duty error stays within 1.6%. The supply current is 1.1 to 1.3 mA higher than with the single-input lane, and it includes the four 600 uA tails.

The split above shows div2, the input stage and the inverter chain each contributing 1.1 to 1.5 degrees in the worst sample, so no single stage is left to fix. A larger pair would cut its share, but an 8u/0.4u pair already cost the 8 GHz step at slow.
