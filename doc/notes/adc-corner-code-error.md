# ADC: code error at the slow and fast corners

## What failed

At tt every test point converted within one code, but the slow and fast corners were two codes off (25 read as 23 at the slow corner, 32 read as 34 at the fast corner).

## What was changed

The comparator kick and the sampling switch charge differed between the held vp side and the DAC side, so we made the two sides alike.

1. Both sampling switches now see the same source when they open. Each sits behind its own 1.35 kohm and 97 fF (the input pole against the oscillator ripple), where the vp switch used to see vp directly and the vref switch saw the 60 kohm vref tap.
2. The sampled capacitor is split into the same groups as the DAC (4, 2, 1, 4, 2, 1, 4 and 1 units on 6u bottom-plate switches that are always on, with dummy junctions, and 9 units straight to ground).
3. The taps no longer bounce when bits change (see the note on tap bounce).

## Where it stands

The fast corner now meets the row and the slow corner does not.

| expected | 0 | 3 | 14 | 25 | 32 | 41 | 52 | 60 | 63 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 4 | 14 | 25 | 32 | 41 | 51 | 59 | 63 |
| slow | 0 | 4 | 13 | 23 | 31 | 39 | 49 | 57 | 63 |
| fast | 0 | 3 | 14 | 25 | 33 | 42 | 53 | 61 | 63 |

Two things remain at the slow corner. The LSB follows vbg, which the bias block puts 4.8% high at the slow corner and 6.3% low at the fast one. Over the test points the slope of the codes gives an LSB of about 1.075 mV at the slow corner, 1.036 mV at tt and 0.98 mV at the fast corner, so the points 28 mV from vref move by one code at the slow corner on the slope alone. On top of that, the slow codes sit 1 to 2 codes below what that slope predicts, which is an offset of about -1.5 mV that we have not traced. With the 2.5u tail, splitting the sampled capacitor into groups moved three of the slow codes down by one. The fast corner went from 2 LSB (3u tail, no groups) to 1 LSB.

We tried the tail at 3u, 2.75u and 2.5u. The 3u tail gave 2 LSB at the slow corner without the groups but 0.30 mV of comparator noise there, so the tail is 2.75u (0.29 mV).

A vbg that moves by 5% over process takes most of the window's one-code margin by itself at the edges, so the row needs either a steadier vbg from the bias block or a trim, besides the slow offset.

Shown by `signoff sim signoff/vestigespur.toml adc --corner slow` and `--corner fast`.
