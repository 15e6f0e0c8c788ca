# Jitter-transfer peaking at low Kvp

With the plan's values, the jitter-transfer peaking is 0.89 dB at the nominal Kvp of 100 MHz/V, but it rises above the specification's 1.5 dB once Kvp falls below about 0.75 of nominal. The proportional path sets the crossover, while the integral gain is set by the fine LSB and the converter's slope and does not follow Kvp. A lower Kvp brings the crossover down toward the integral zero at 160 kHz and lowers the damping.

| Kvp against nominal | 0.7 | 0.75 | 0.8 | 0.85 | 0.9 | 1.0 | 1.3 |
|---|---|---|---|---|---|---|---|
| peaking, dB | 1.73 | 1.53 | 1.35 | 1.21 | 1.10 | 0.89 | 0.53 |
| bandwidth, MHz | 1.29 | 1.38 | 1.47 | 1.57 | 1.70 | 1.96 | 2.80 |

The peaking figure is the worst over `kvp_low`, `kvp` and `kvp_high`, so it fails at a corner whose bands spread Kvp by more than about 25% below the lock band. There is no fix in the model. In the design, either the Kvp spread over the bands that the word range uses must stay within about -20%, or the integral gain must scale with the band's Kvp (a shift per band in the integral path).

Shown by `python3 -m model.bench --params tests/cases/model_params_plan.json`, whose `kvp_low` is 0.7 of nominal, and by `figures.transfer(params, kvp)` over the ratios above.

## The band ends at the fast corner

The model holds the lock band's fine LSB for every band, while the fine bank and the varactor load the same tank, so both gains fall towards the low bands. Short runs of the model's oscillator deck at the fast corner (the cells of the clean-clone sign-off of commit 017623a, one step of code or vp each, the same windows as the characterisation) give:

| band | frequency, GHz | Kvp, MHz/V | fine LSB, MHz |
|---|---|---|---|
| coarse 0, fine 8 | 5.126 | 157.9 | 0.676 |
| coarse 21, fine 144 | 4.486 | 101.7 | 0.453 |
| coarse 31, fine 247 | 4.240 | 82.6 | 0.390 |

From the lock band to the bottom band, Kvp falls by 19% and the fine LSB by 14%. The damping of the loop goes as the proportional gain over the square root of the integral gain, so it falls by about 12% there, not by the 19% that the model assumes. That is worth about a third of the 0.7 dB that the bottom band adds at the fast corner, so a model with the band's own fine LSB would still put the peaking above 1.5 dB. The row needs a design change: a pump current or an integral gain that follows the band, since both gains go roughly as the cube of the frequency and the damping as its 1.5th power.

## Fix

We halved the integral gain to 2^-7 fine LSB per code LSB and conversion, in the logic and in the model alike (the step is the average's deviation shifted up by 9 instead of 10; the acquisition gear keeps its step of 8 LSB a conversion at a saturated code). That raises the damping by about 40% in every band and moves the integral zero from about 160 kHz to 80 kHz. A per-band gain would have kept the zero where it was, but it needs a band table that holds over process, and the single gain leaves margin.

We tried 3/4 of 2^-6 first. With the model's inputs at the fast corner it brought the bottom band's peaking from 1.98 to 1.34 dB, and the model bench at the fast corner (`signoff sim signoff/vestigespur.toml model --corner fast`, commit 88e911f) gave 1.34 dB, 1.87 MHz, 0.448 ps and -51.5 dBc. But the multiply by 768 put an adder into the integral path, the logic's clock tree grew, and the flow's worst setup slack, on the sample output to the converter, went from +0.027 to -0.03 ns. A plain shift adds no logic.

With the same model inputs at the fast corner (a one-off run of model/figures.py with the gain as a parameter), 2^-7 gives 0.89 dB in the bottom band and 0.61 dB in the lock band, bandwidths of 1.50 and 1.95 MHz, and jitter of 0.393 ps at 29.7 and 0.413 ps at 29.000015 (0.420 and 0.441 ps at 2^-6). The corner figures of the model bench with this gain are those of the sign-off in the README.

## What the lower gain costs

The Icarus sequencer bench then missed one check. At 30.467, after a 5% step of the DTC's true gain, the status read calibrated after its 512 conversions in lock with the gain at 154.28 against 160, and the gain was within 1% only about 40,000 cycles later (the same bench with four more waits of 5,000 cycles after the status, in a scratch copy). The cocotb bench's LMS cases, with the plant of the model, land within 0.5% when the status first reads calibrated, and the model bench's LMS settles within 10 us. The check was kept in the bench as a listed miss until its cause was found in the bench's time precision, not in the logic (note 'Sequencer bench: feedback edges rounded to the picosecond'). It passes since then, and the calibrated status still counts conversions.
