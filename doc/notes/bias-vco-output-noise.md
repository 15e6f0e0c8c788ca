# Bias: ib_vco noise above that of the oscillator's tail mirror

The oscillator's tail copies ib_vco 80 times from a 1 um by 0.25 um diode, so any noise on ib_vco reaches the tank with the same gain as the diode's own. We measured both at tt with `.noise`. The bias output is read as the current into its consumer diode in the bias bench, through a 1 V/A probe on the sense source. The diode's own noise is its gate noise voltage, with an ideal 50 uA feeding it, times the square of its 1/3.1 kohm small-signal conductance.

| noise current, A^2/Hz | 10 kHz | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|---|
| ib_vco, unfiltered | 3.5e-21 | 6.3e-22 | 3.3e-22 | 7.7e-23 |
| tail mirror diode, own | 7.3e-21 | 7.3e-22 | 7.7e-23 | 1.2e-23 |
| ib_vco, filtered (now) | 5.2e-21 | 1.4e-21 | 4.4e-23 | 1.1e-23 |

The bias block's flicker noise was about half of the diode's own at 10 kHz, but from 1 MHz up its white noise was four to six times larger. That is the band above the 2 MHz loop bandwidth, where the loop no longer suppresses the oscillator's noise. About 90% of ib_vco's noise came through pb, from the V over R loop and the core. With MO2's gate fed from pb through an ideal 1 Gohm and 1 mF (a split only, not a design), what remained was 3.0e-22 at 10 kHz and 1.2e-23 at 1 MHz.

## Fix

MO2's gate now has its own node, pb_vco, fed from pb through R6 (rppd, 500 kohm) with C3 (cap_cmim, 2.4 pF) to vdd. Above 1 MHz the noise on ib_vco is now at the level of the tail diode's own. Below the pole the resistor's thermal noise raises it, by 1.5 times at 10 kHz and 2.2 times at 100 kHz, well inside the loop bandwidth. There the loop still suppresses the oscillator's noise, by an estimated 30 dB at 100 kHz for a 2 MHz loop with its zero at 160 kHz. We also tried 250 kohm with 1.3 pF, which left 1.7e-22 at 1 MHz, and 1 Mohm with 2.4 pF, which gave 2.8e-23 at 1 MHz but 6.8e-21 at 10 kHz.

The gate leakage of MO2 through R6 moves ib_vco by 0.01 to 0.03% at the three corners. The price is a slow start. ib_vco reaches 40 uA 3.3 to 5.7 us after the held core is released, and at tt it is within 1% after 8.3 us and within 0.1% after 11.4 us. The start-up sequence must let ib_vco settle for about 15 us after power-up before band search. ib_cp and ib_dtc are not filtered.

Shown by plain ngspice runs in build/work/bias with the kit's tt models: the bias with its ten diode loads and a current probe on ib_vco, with and without the filter and with the three filter sizes, and a lone 1 um by 0.25 um diode on an ideal 50 uA.
