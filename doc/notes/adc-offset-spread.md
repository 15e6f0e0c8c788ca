# ADC: comparator offset spread above target

## What failed

The target is an offset within 8 mV under mismatch. Thirty mismatch samples of the StrongARM with its output inverters and latch gave a standard deviation of 3.6 mV, and one sample of the thirty reached -10.2 mV. No row judged it.

The input pair (16u/0.4u) accounted for about 2.2 mV by itself. The rest came from the latch devices (2u/0.13u NMOS and PMOS), whose mismatch is referred to the input with little gain because the tail is small to slow the kick down.

## Fix

The input pair is now 24u/0.5u and the four latch devices are 2u/0.26u. The tail went from 3u to 2.75u, which lengthens the integration and keeps the noise under 0.3 mV at the slow corner with the larger pair. The pair's larger gate capacitance made the DAC steps smaller, and the ladder was rescaled for it (see the note on the comparator input load).

The adc_comparator testbench measures the comparator alone, and the adc_offset row runs it on 12 mismatch samples at every corner.

| corner | offset, 12 samples (mV) | sigma (mV) | noise, estimate (mV) |
|---|---|---|---|
| tt | -2 to 3.5 | 2.0 | 0.21 to 0.22 |
| slow | -2 to 4 | 2.0 | 0.29 to 0.30 |
| fast | -2 to 3.5 | 2.0 | 0.17 to 0.18 |

The offset has a resolution of 0.5 mV, the ramp step. On the same 12 seeds the old comparator gave -3 to 5 mV (sigma 2.8 mV) at tt.

Shown by `signoff sim signoff/vestigespur.toml adc_comparator --corner CORNER`, which runs the row's 12 samples.
