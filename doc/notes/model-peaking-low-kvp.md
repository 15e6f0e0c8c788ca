# Jitter-transfer peaking at low Kvp

With the plan's values, the jitter-transfer peaking is 0.89 dB at the nominal Kvp of 100 MHz/V, but it rises above the specification's 1.5 dB once Kvp falls below about 0.75 of nominal. The proportional path sets the crossover, while the integral gain is set by the fine LSB and the converter's slope and does not follow Kvp. A lower Kvp brings the crossover down toward the integral zero at 160 kHz and lowers the damping.

| Kvp against nominal | 0.7 | 0.75 | 0.8 | 0.85 | 0.9 | 1.0 | 1.3 |
|---|---|---|---|---|---|---|---|
| peaking, dB | 1.73 | 1.53 | 1.35 | 1.21 | 1.10 | 0.89 | 0.53 |
| bandwidth, MHz | 1.29 | 1.38 | 1.47 | 1.57 | 1.70 | 1.96 | 2.80 |

The peaking figure is the worst over `kvp_low`, `kvp` and `kvp_high`, so it fails at a corner whose bands spread Kvp by more than about 25% below the lock band. There is no fix in the model. In the design, either the Kvp spread over the bands that the word range uses must stay within about -20%, or the integral gain must scale with the band's Kvp (a shift per band in the integral path).

Shown by `python3 -m model.bench --params tests/cases/model_params_plan.json`, whose `kvp_low` is 0.7 of nominal, and by `figures.transfer(params, kvp)` over the ratios above.
