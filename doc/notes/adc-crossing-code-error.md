# ADC: code error at the slow_cold and fast_hot_low crossings

## What failed

The one-off crossings run read 3 LSB of code error at slow_cold (ss, wcs passives, -40 C, 1.14 V) and at fast_hot_low (ff, bcs passives, 125 C, 1.14 V). The same failure was reproduced with `signoff sim signoff/crossings/crossings.toml adc --corner CROSSING` on commit 18cac62 (schematic):

| expected | 0 | 3 | 14 | 25 | 32 | 41 | 52 | 60 | 63 |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 0 | 3 | 12 | 22 | 29 | 38 | 49 | 57 | 62 |
| fast_hot_low | 0 | 0 | 12 | 24 | 32 | 42 | 54 | 63 | 63 |

The two crossings fail in different ways. At slow_cold every code from -18 mV up is 2 or 3 low, which is an offset. At fast_hot_low the codes spread out from the middle, which is a short LSB. Neither is the comparator kick or the switch charge.

## How it was probed

We took the deck that signoff writes (build/.../spec/adc/CORNER/run.sp) and replaced its control block with one that writes cmp, vs, vn, vpf, vrf, vref, vp, the three taps, clkc and trk every 20 ps. A short script then reads vs - vn 50 ps before every rising edge of clkc, the decision one cycle later, and the held nodes at the end of tracking. Each run is one plain ngspice transient of the adc bench (about 100 s of CPU).

## slow_cold: the sampling switch is too slow when cold

The comparator is clean. It read 0 at vs - vn = -0.25 mV and 1 at +0.12 mV, as at tt. The taps stay within 1 mV over a conversion (t1 34.1 mV, t8 273 mV).

The sampled side is not. 100 ps before the switch opened, vs was 2.5 to 7.0 mV short of vpf from the third conversion on, against 0.1 to 0.2 mV at tt. In the conversion at vref it moved from the previous sample (556.7 mV) only to 564.8 mV over the 6.7 ns window, with vpf at 568.6 mV, a time constant of about 4.8 ns. Each track starts from a sample that was already short, so the lag builds up over the run. The vn side tracks vrf, which does not move, so nothing cancels the lag, and the codes land low.

At mid-supply both devices of the transmission gate are barely on, and at -40 C their thresholds are high. A DC run of the gate alone, 1 mV across it at vdd/2, gives:

| switch | tt | slow | fast | ss, -40 C, 1.14 V | ff, 125 C, 1.14 V |
|---|---|---|---|---|---|
| 2u NMOS, 2u PMOS with its well on vdd (before) | 3.12 k | 4.90 k | 1.75 k | 25.9 k | 1.65 k |
| 2u NMOS, 4u PMOS with its well on the input side (attempt 1) | 1.52 k | 2.32 k | 0.90 k | 6.95 k | 0.90 k |

The PMOS body effect is most of it. Its well sits on vdd, 0.57 V above its source. At ss and -40 C the 2u PMOS alone is 109 kohm with its well on vdd and about 17 kohm with its well on its source.

## fast_hot_low: the LSB follows vbg

Here the held samples settle and the comparator trips near -0.7 mV. The DAC step taken over the whole window is 0.924 mV per word, 7.6% short, and t1 sits at 30.8 mV during the conversions against 33.1 mV at tt.

The tap is t1 = vbg (R_ladder / R3) 2m, with m the ratio of the ladder current to the bias output ibias. An operating point of the bench at each corner (plain ngspice, 0 V sources in the ibias line, the ladder and R3) gives:

| | vbg, V | m | ladder current, uA | t1 (DC), mV |
|---|---|---|---|---|
| tt | 0.399 | 0.997 | 48.9 | 33.88 |
| slow (ss, wcs, 125 C) | 0.418 | 0.960 | 43.7 | 33.69 |
| fast (ff, bcs, -40 C) | 0.374 | 1.043 | 53.8 | 33.60 |
| slow_cold (ss, wcs, -40 C) | 0.431 | not solved | not solved | 34.91 |
| fast_hot_low (ff, bcs, 125 C) | 0.369 | 1.006 | 49.7 | 31.47 |
| slow_bcs (ss, bcs, 125 C) | 0.428 | 0.934 | 52.9 | 33.69 |
| fast_wcs (ff, wcs, -40 C) | 0.368 | 1.065 | 44.4 | 33.47 |

The resistor ratio holds within 1.3% everywhere. vbg moves by -8% to +8% with the process, as the note 'Bias block' (section Circuit) says. The converter's own mirror (XMB0 to XMB3, 1 um long) moves m by -7% to +7%, because XMB1 and XMB3 work at other drain voltages than their diodes, and these follow the thresholds. At the sign-off corners the two cancel to within 1%, since fast transistors are paired with -40 C and slow ones with 125 C. At ff and 125 C the mirror error has dropped to +0.6% while vbg is still 7.6% low, so t1 is 7% low. At ss and -40 C t1 is 3% high, and the wcs MIM units add about 1.5% more to the LSB.

A more exact mirror would not help. It would only expose the vbg spread at the sign-off corners as well. The fix belongs to the bias block: a vbg that does not follow the thresholds, after which the ADC mirror should be made exact (longer devices or cascodes).

## Attempt 1: PMOS switch with its well on the input side

XSP2 and XSN2 went from 2u to 4u (two fingers) with their wells on vpf and vrf, so each sits at its source while tracking. The NMOS devices stay at 2u. Both sides stay alike.

Codes from `signoff sim signoff/vestigespur.toml adc --corner tt|slow|fast` and `signoff sim signoff/crossings/crossings.toml adc --corner CROSSING`, schematic:

| expected | 0 | 3 | 14 | 25 | 32 | 41 | 52 | 60 | 63 | code_err_lsb |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 3 | 13 | 24 | 32 | 41 | 52 | 60 | 63 | 1 |
| slow | 0 | 3 | 14 | 24 | 32 | 41 | 51 | 60 | 63 | 1 |
| fast | 0 | 2 | 13 | 24 | 32 | 41 | 53 | 61 | 63 | 1 |
| slow_cold | 0 | 3 | 13 | 24 | 31 | 40 | 50 | 58 | 63 | 2 |
| fast_hot_low | 0 | 0 | 12 | 24 | 32 | 42 | 54 | 63 | 63 | 3 |
| slow_bcs | 0 | 2 | 13 | 24 | 32 | 41 | 52 | 61 | 63 | 1 |
| fast_wcs | 0 | 3 | 13 | 24 | 32 | 41 | 52 | 60 | 63 | 1 |

With that switch, vs at slow_cold ended 0.5 to 0.9 mV short of vpf (2.5 to 7.0 mV before), most of it the delay of the switch pole behind vpf, which is still rising as vp recovers. The error went from 3 to 2 LSB. What is left there is the LSB, about 4% long, on top of the bench's own lag of vp (1.9 mV at +20 mV, 1.5 mV at tt). fast_hot_low did not move, as expected.

The cost is the oscillator ripple at the sample, since that gate has half the resistance at the fast corner. `signoff sim signoff/vestigespur.toml pfdcp --corner fast` gives sample_ripple = 0.376 ps (at most 0.45), from 0.188 mV over 0.50 mV/ps. The same lock run cut out of that deck, in plain ngspice, gives 0.188 mV with the new switches and 0.123 mV with the former ones. tt and slow were not rerun, where the ripple was far smaller.

The sample delay is unchanged (2.00 ns at tt, 2.39 ns at slow, 1.69 ns at fast, 2.47 ns at slow_cold), and ivdd_ma moved by at most 0.001 mA. circuits/strongarm.sp is unchanged, and `signoff sim signoff/vestigespur.toml adc_comparator --corner tt --samples 12` still gives offsets of -2 to 3.5 mV over the 12 samples.

## Where it stands

The switch change was merged for the whole sign-off run of commit 851b6c6 (`signoff run signoff/vestigespur.toml --release` in a clean clone) and then taken out again. In that run the settling run on transistors moved. Its residual over the last 32 cycles rose from 1.49, 1.25 and 1.11 ps at tt, slow and fast in the clean-clone run of commit 18cac62 to 1.84, 1.89 and 1.25 ps, its mean error at tt went from -10.4 to -12.0 ps, and the model's agreement with it rose from 12.9, 15.9 and 17.7 % to 21.1, 16.4 and 23.3 %, over the 20 % of the specification at tt and fast. The cause was not separated. The lower switch resistance lets more of the tank's ripple and of the switch's own charge through to the sample, and the wells now load vpf and vrf, none of which the model carries. circuits/sar_adc.sp therefore keeps the 2u transmission gate with its PMOS well on vdd, and crossing_adc stays open at 3 LSB at both crossings.

Both crossings miss on more than one cause. At slow_cold the cold switch is too slow, and at fast_hot_low the LSB follows vbg. The second needs a vbg in the bias block that does not follow the thresholds, after which the ADC mirror should be made exact (longer devices or cascodes). The first needs a faster switch whose effect on the loop the model carries.
