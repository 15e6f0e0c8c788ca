# DTC bit weights in the model

The loop model takes the DTC's delay at every code from its characterisation at the corner. The DTC is a binary bank, so a bit of the wrong weight moves every code that sets that bit, and the codes in between the measured ones matter as much as the measured ones. We therefore measure the delay on both sides of every major transition (codes 2^k - 1 and 2^k for k = 1 to 7), at 0 and 255, and at 85, 170 and 200 for the bend. That is 19 transients, which took about a minute at tt on the shared machine, against half a minute for the 14 codes used before.

The 19 delays are fitted with a constant, one weight per bit, and a quadratic and a cubic term in the code, which carry the smooth bow of the comparator delay and the pbias kick. The fit's residual at the measured codes is interpolated back in, so every measured code keeps its simulated delay. The result is a delay at each of the 256 codes, and the model gets the end-point step and the INL at all of them (`dtc_inl_count` is 256). The fit needs every code of the transition set and fails if one is missing or if the codes cannot separate the bit weights from the bend.

## Why linear interpolation was not enough

The earlier characterisation measured 14 codes (0, 1, 2, 3, 4, 8, 16, 32, 64, 85, 128, 170, 200 and 255) and the model interpolated the INL linearly between them. For a healthy bank that is fine. For a bank whose bit 4 has 8 cells instead of 16, the true INL is a square wave of period 32 codes with a step of about 8 LSB, while the interpolation sees it only at the measured codes that happen to set bit 4 and draws straight lines in between. On a synthetic delay table with that fault (1.33 ps LSB and a 0.65 ps bow), the INL interpolated through either code set is wrong by up to 10.7 ps at unmeasured codes, and the fit is exact. tests/test_characterise.py checks this.

## The planted fault

tests/faults/dtc_bit4_half_weight.patch gives XC4 of circuits/dtc.sp 8 cells instead of 16, as if its line had been copied from bit 3. It is entered as a [[fault]] against the fractional spur row, right after the model bench.

With the fault, the model does not get as far as the spur. The bit's INL pattern makes the calibrated gain wander, and at most words the mean gain over the eight seeds leaves the 1% band in the last fifth of the calibration. The settling measure raises on that, so at tt, slow and fast alike the bench exits with "the record does not settle within its last part" and prints no figure. Signoff then reports every model row as not measured, which is a crash and not a catch.

One-off runs show what the spur row would give. At each corner the faulted copy's netlist was characterised by `model.characterise.measure` and the model figures were computed with the settling measure made to return no value instead of raising. Those runs are not product runs, and the spur row is not moved by the bench as it stands.

| figure, with the fault | tt | slow | fast |
|---|---|---|---|
| DTC LSB (ps) | 1.278 | 1.656 | 0.989 |
| DTC INL, worst of 256 codes (ps) | -12.3 | -15.9 | -9.5 |
| fractional spur (dBc) | -25.7 | -22.6 | -27.1 |
| jitter (ps rms) | 6.47 | 8.25 | 5.09 |
| words whose mean gain settles within 1% | 0 of 11 | 2 of 11 | 1 of 11 |

## Results

The product figures come from `signoff sim signoff/vestigespur.toml model --corner CORNER -j 1 --out build/work/fault/CORNER`, and the fault's from the same command run in a copy of the tree with the patch applied. Run times are wall-clock minutes for the whole bench on a shared machine, so they vary by about a third from run to run.

| figure | tt | slow | fast |
|---|---|---|---|
| jitter (ps rms) | 1.012 | 0.8323 | 0.4623 |
| fractional spur (dBc) | -50.46 | -49.04 | -50.98 |
| peaking (dB) | 1.179 | 0.7882 | 1.993 |
| bandwidth (MHz) | 2.105 | 2.347 | 1.782 |
| LMS settling (us) | 1.013 | 6.453 | 6.453 |
| run time (minutes) | 9.5 | 7.0 | 8.8 |
| run time with the fault, stopped at settling (minutes) | 7.3 | 7.2 | 7.9 |

Before this change, with the 14 interpolated codes, the sign-off gave a spur of -50.0, -50.1 and -51.1 dBc and a jitter of 1.01, 0.84 and 0.46 ps at tt, slow and fast, so the INL at every code moves the spur by about 1 dB and the jitter by about 0.01 ps or less. The peaking at fast is the open item of the jitter-transfer row, 1.98 dB before this change.

## Failure met

**Model bench stops on the faulted DTC.** Cause: with bit 4 at half weight the LMS gain wanders by more than 1% around its mean, and the settling measure raises when the gain is not inside 1% over the last fifth of the calibration. With the tt block figures and a synthetic error on bit 4, 1 LSB gave a spur of -45.9 dBc with a gain that settles, while 2 LSB already took the gain out of the 1% band at 29 + 2^-16 (by +1.6%). Since the spur grows as 20 log of the error, a bit error that moves the spur past -40 dBc also stops the bench. Not fixed here, because the settling figure belongs to the loop model's figures. Shown by `signoff sim signoff/vestigespur.toml model --corner tt -j 1 --out build/work/fault/fault_tt`, run in the patched copy.
