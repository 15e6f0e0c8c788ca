# ADC: code error at the slow and fast corners

## What failed

At tt every test point converted within one code, but the slow and fast corners were two codes off (25 read as 23 at the slow corner, 32 read as 34 at the fast corner).

## What was changed

The comparator kick and the sampling switch charge differed between the held vp side and the DAC side, so we made the two sides alike.

1. Both sampling switches now see the same source when they open. Each sits behind its own 1.35 kohm and 97 fF (the input pole against the oscillator ripple), where the vp switch used to see vp directly and the vref switch saw the 60 kohm vref tap.
2. The sampled capacitor is split into the same groups as the DAC (4, 2, 1, 4, 2, 1, 4 and 1 units on 6u bottom-plate switches that are always on, with dummy junctions, and 9 units straight to ground).
3. The taps no longer bounce when bits change (see the note on tap bounce).

## The first round

After the changes above the fast corner met the row and the slow corner did not.

| expected | 0 | 3 | 14 | 25 | 32 | 41 | 52 | 60 | 63 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 4 | 14 | 25 | 32 | 41 | 51 | 59 | 63 |
| slow | 0 | 4 | 13 | 23 | 31 | 39 | 49 | 57 | 63 |
| fast | 0 | 3 | 14 | 25 | 33 | 42 | 53 | 61 | 63 |

At the time we put the slope down to vbg (4.8% high at the slow corner, 6.3% low at the fast one) and left an offset of about -1.5 mV at the slow corner untraced.

## The slow offset: the sampling switch

We wrote out the held nodes, the filter nodes vpf and vrf, the taps and vref at every comparison of the adc bench and split the error into its parts. At the slow corner they were:

| part | slow | tt |
|---|---|---|
| vs short of vpf when the switch opens | 1.1 to 2.6 mV | 0.3 to 0.8 mV |
| vn against vrf when the switch opens | under 0.2 mV | under 0.2 mV |
| comparator trip point on vs - vn, in place | -0.25 mV | -0.3 mV |
| t8 / t1 | 8.01 | 7.97 |
| t1 | 38.5 mV | 38.8 mV |

The sampling side was the whole difference. The 0.5u transmission gate passes vp at mid-supply with both devices barely on, and with 130 fF behind it the time constant was about 3.5 ns at the slow corner (2.2 ns at tt) against a 6.7 ns tracking window. The sampled node starts each track from the previous sample, about 10 mV away in the testbench, so it was still 1 to 2.6 mV short when the switch opened. The vn switch tracks vref, which does not move, so nothing cancelled it. The comparator and the taps were clean.

With 2u switches the sampled node settled to within 0.1 mV of vpf at every corner and the slow corner met the row at 1 LSB. The fast corner then read 2 codes off at -29 mV and +28 mV, because the slope became the limit.

## The slope over the corners

The taps do not follow vbg. Over the three corners t8 and t1 stay within 1.3% of tt, while vbg moves by +4.7% and -6.5%. The slope comes from the capacitive division on vn instead. About 10 units' worth of MOS capacitance (the comparator pair's overlap, the switch junctions) sits on vn beside 28 units of MIM, and the MIM corners move by 10% (cap_wcs at slow, cap_bcs at fast) while the MOS part does not follow. With 1.5u units and the 2u switches, the DAC step per word was +2.7% at the slow corner and -4.4% at the fast corner against tt.

For the testbench's points (integer mV, thresholds half way between), a code error of at most one LSB needs the LSB between 0.955 and 1.055 mV with no offset at all, and the allowed offset shrinks to zero at both ends. The spread above, with the offset scatter of ±0.3 mV between conversions, left the fast corner outside.

The units are now 2.12u (about 7 fF), which halves the share of MOS capacitance on vn, and the ladder was shortened to keep one code per millivolt at tt. The switches went to 4u at first, to keep the same settling with twice the capacitance. With these units the DAC step moved by +1.5% at the slow corner and -3.2% at the fast one (measured with 4u switches). Not all of that reaches the codes. The charge the switches inject into vs grows with vp, by about 1% of the signal at the fast corner with 4u switches, so the sampled side has a small gain error of its own that adds to the fast corner's short LSB.

The 4u switches also raised the oscillator ripple at the sample to 0.34 ps at the fast corner (sample_ripple, limit 0.45 ps). The switches are therefore 2u. With 190 fF behind them they still settle within a period at the slow corner, they inject half the charge, and the fast corner's ripple is 0.21 ps.

A quarter-LSB step replaces the half-LSB one (half a unit on th, stepping down at the end of tracking). With no step at all the thresholds sat 0.3 mV (tt) to 0.5 mV (slow) above vref + (w - 31.5) LSB.

## Where it stands

Every corner meets the row, with the margin shown by the points that are one code off.

| expected | 0 | 3 | 14 | 25 | 32 | 41 | 52 | 60 | 63 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 3 | 14 | 24 | 32 | 41 | 52 | 60 | 63 |
| slow | 0 | 3 | 13 | 24 | 32 | 41 | 51 | 59 | 63 |
| fast | 0 | 2 | 13 | 24 | 32 | 41 | 53 | 61 | 63 |

A steadier vbg would not help the converter, because its taps do not follow vbg. What would widen the margin is less MOS capacitance on vn against the MIM units, or bottom-plate sampling on the vs side, which would take the signal dependence out of the switch charge.

Shown by `signoff sim signoff/vestigespur.toml adc --corner CORNER` for each corner, and by plain ngspice runs of the deck that signoff writes, with the control block replaced by one that writes the held nodes, vpf, vrf, the taps, the word and cmp.
