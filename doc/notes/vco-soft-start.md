# VCO: start-up overshoot and the tail filter as a soft start

The vco bench starts every run from the DC operating point, where the loop is idle and the tail carries its full current (vt at 0.545 V at the fast corner), and then kicks the tank. The pair's small-signal loop gain is above 7 there, so the tank reaches the full-tail amplitude within about 0.5 ns, while the amplitude loop needs about 2 ns to pull vt down. Each tank node overshoots for under 1 ns, and the worst gate voltage on the tank reaches about 2 V. The bench prints this as gate_stress_start_v, outside the gate stress row.

In the chip the tail cannot be at full current while the tank is quiet. The tail takes its current from pb through RPF and CPF (200 kohm and 2.4 pF, about 480 ns), and ibias itself comes from the bias block's filtered ib_vco output, which starts about 4 us after the other outputs. The tail therefore comes up over about a microsecond. The tank starts from noise as soon as the pair's loop gain passes 1, and its amplitude then grows with the tail until the loop takes over at the regulated level. The existing filter is the soft start, and no circuit was added.

## Figures

| run | start | worst gate voltage, V | swing, differential peak, V |
|---|---|---|---|
| vco bench, fast, every coarse code | 0.4 pC kick at full tail | 2.023 (coarse 0) | 0.915 smallest |
| short deck, fast, coarse 0, fine 0 | 4 fC kick at full tail | 2.007 at 0.72 ns | 0.935 settled |
| short deck, fast, coarse 0, fine 0 | ibias on at 1 ns, 2 uA rms noise | 1.243 up to 600 ns | 0.754 at 600 ns, still rising |

From the full tail the swing is within 5% of its settled value after 4.0 ns and within 1% after 6.3 ns. From the arrival of ibias the tank starts at about 330 ns (0.1 V differential) and grows without a peak. The 1.19 V before the start is a detector gate against md with ibias off, when the threshold string carries no current, so the gate sits at vdd and md near 0.08 V. By 600 ns the tail has not yet brought the swing up to the regulated value, so the time to settle from the arrival of ibias is longer than 600 ns at this corner.

The bench figures came from `nice -n 19 signoff sim signoff/vestigespur.toml vco --corner fast --out build/x_vco` on commit 18cac62 (schematic), which also printed fmin 4.263 GHz, fmax 5.167 GHz, overlap 78.7 MHz, fine span 4.92 steps, Kvp 110.6 MHz/V, swing 0.915 V and gate stress 1.465 V. The short decks are plain ngspice runs of the same schematic cells at the fast corner's models, 4 ps steps, with div2 and mmd_cml on the tank (build/ss/mk.py, runs s_f_c0 and i_f_c0).

## Attempt

We tried the start that the chip makes instead of adding a ramp. Stepping ibias on with a noise current across the tank (trrandom, 2 uA rms in 10 ps steps, a few mV on the tank and above its thermal noise) gave the third row above. A tank that starts late starts on a larger tail, so the noise must not be smaller than the circuit's own, and a deck with no noise source at all would give a pessimistic overshoot.

A few-ns ramp of the tail would not help the bench's kick start, because the bench's operating point already has the ramp finished. It would need an enable, which the oscillator does not have.

## The vco_start bench

The vco_start bench (`signoff sim signoff/vestigespur.toml vco_start --corner CORNER`) holds coarse 0 and fine 0, steps ibias on at 1 ns with the noise current above, and runs for 1.6 us. It prints startup_peak_v (worst gate voltage over the whole run, the same devices as gate_stress_v), startup_swing_v (differential peak over the last 2.5 ns) and startup_us (from the step to 90% of that swing). It prints nothing when the tank has not started by the end. Its measure is tested on stub waveforms in tests/test_vco_start.py.

Only a 30 ns version of the deck with ibias held on and a 4 fC kick was run to completion (plain ngspice at fast, which printed 2.006 V and a swing of 0.935 V, as the full-tail start above). The 1.6 us runs at fast and at slow (coarse 31, fine 255) in plain ngspice and the bench at fast and slow were stopped unfinished, as the machine was loaded by a CI run and each got under a tenth of a core. The bench has not been run at tt, slow or fast, nor at the crossing fast_wcs, and it is about 375 000 time points a corner, so we expect 15 to 20 CPU minutes for each.

## Open

The full-tail start of the vco bench still overshoots, and gate_stress_start_v stays printed as a bound for a start that the chip does not make. The pending item stays open until vco_start has run at every corner, at slow in particular, where the tank starts at a larger share of the tail.
