# Oscillator ripple at the converter's sample

## What failed

With the tank running, the varactor pair puts a ripple at twice the oscillator frequency (8.8 GHz at coarse code 16) on vp. In the pfdcp bench it is about 51 mV peak to peak. The oscillator's phase at the sampling instant is the modulator's accumulated fraction, so whatever part of this ripple reaches the sample is correlated with the residue and biases the LMS. We hold it to 0.45 ps at the detector, which is the ripple at the sample divided by the timing slope of the sample.

The converter's own sampling switch (a 0.5 um transmission gate, weakly on at vp = 0.6 V) and its 100 fF leave 0.55 mV peak to peak on the sampling cap just before it opens. That is 0.27 mV of amplitude, or about 0.6 ps at the held slope of 0.41 mV/ps.

## Fix

An rppd of 1.35 kohm and a cap_cmim of 97 fF now sit ahead of the sampling switch (a pole near 1.2 GHz), and the same pair sits ahead of the vref switch so that both switches see the same source when they open. The ripple on the sampling cap drops to 0.067 mV peak to peak, about 0.03 mV of amplitude.

A single slow pole would also take the ripple down, but it cuts the pump step at the 2.0 ns sample. With the second pole at 1.2 GHz the held sample keeps 0.41 mV/ps of the 0.46 mV/ps that vp itself has at 2.0 ns (89%) at tt.

The filter cap is always on vp, so the prop_rc capacitor went from 15.4 um to 13.2 um squares (358 fF to 263 fF) to keep vp near 0.67 pF and the time constant near 5 ns.

## Measurement

The pfdcp bench now drives the real converter (with vref through 60 kohm and 1.9 pF, as from the bias block, and its own 50 uA). In the lock run the converter tracks for the cycle before the third reference edge and opens 2 ns after it. Over the last four oscillator periods that end 0.1 ns before the switch opens, the bench takes the mean and slope out of v(xadc.vs) and adds the amplitudes at once and twice the oscillator frequency (`sample_ripple_mv`). The timing slope (`sample_slope_mv_per_ps`) comes from the timing-error sweep with the quiet tank, reading the held sample 3 ns after the edge. Their ratio is `sample_ripple_ps`, which the sample_ripple row holds to 0.45 ps.

The peak-to-peak figures above come from a plain ngspice run of the lock part of the deck, with and without the filter (its resistor replaced by 1 ohm).

Shown by `signoff sim signoff/vestigespur.toml pfdcp --corner tt`.

## Results

| figure | tt | slow | fast |
|---|---|---|---|
| vp_ripple_2f_mv (amplitude on vp) | 25.4 | 20.4 | 29.1 |
| sample_ripple_mv | 0.032 | 0.017 | 0.095 |
| sample_slope_mv_per_ps | 0.412 | 0.350 | 0.476 |
| sample_ripple_ps | 0.078 | 0.047 | 0.199 |

At the fast corner the switch opens 1.71 ns after the edge, so the window starts only about 0.15 ns after the pump pulse has ended and the figure may carry some of the filtered pump step as well as the ripple. At the slow corner the held sample keeps 70% of the slope that vp has at 2.0 ns, because the sample is taken later and the poles are lower.
