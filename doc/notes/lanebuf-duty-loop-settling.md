# Duty loop settling in the lane buffer

With the differential lane buffer in place (see "Differential lane buffer without edges at the slow corner"), the quad bench still measured from 4 ns, as it had for the self-biased inverter. Plain ngspice runs of the bench at tt, 0.3 V a side, with the kit's mismatch libraries gave these errors for seeds 1 to 3:

| measurement start | seed 1 | seed 2 | seed 3 |
|---|---|---|---|
| 4 ns | 2.41 | 1.17 | 3.25 |
| 8 ns | 1.48 | 1.68 | 1.67 |
| 10 ns | 2.21 | 0.62 | 1.03 |
| 14 ns (seed 1 only) | 1.86 | | |
| 18 ns (seed 1 only) | 2.19 | | |

Without mismatch the error at 4 ns was 0.61 degrees and at 14 ns 0.03 degrees. The duty loop has two lags in series (the 2 ns average and the gate bias resistor with its coupling cap), so it takes about 10 ns to settle from the operating point, and a 4 ns start measured its transient. The duty cycles also moved from 48.8 to 50.6% at 4 ns to 50.2 to 50.6% at 10 ns.

A faster loop (10 kohm in place of 20 kohm) settled sooner but passed more ripple to the gates. It gave 1.86 and 1.81 degrees for seeds 1 and 2 and lost edges for seed 3, so we kept 20 kohm. The bench now holds 4.46 GHz for 66 input cycles and measures from 10 ns, which it still does with the self-biased lane buffer.

The runs were plain ngspice runs of the bench deck written by `signoff sim signoff/vestigespur.toml quad --corner tt`, with the seed, the start time and the first segment edited, in build/work/quad.
