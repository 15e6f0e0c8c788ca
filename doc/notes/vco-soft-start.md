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

The vco_start bench (`signoff sim signoff/vestigespur.toml vco_start --corner CORNER`) holds coarse 0 and fine 0, steps ibias on at 1 ns with a seeded 2 uA rms offset current across the tank, and runs for 1.6 us. It prints startup_peak_v (worst gate voltage over the whole run, the same devices as gate_stress_v), startup_swing_v (differential peak over the last 2.5 ns) and startup_us (from the step to 90% of that swing). It prints nothing when the tank has not started by the end. Its measure is tested on stub waveforms in tests/test_vco_start.py.

A 30 ns version of the deck with ibias held on and a 4 fC kick (plain ngspice at fast) printed 2.006 V and a swing of 0.935 V, as the full-tail start above. The whole bench then ran at the three sign-off corners, `nice -n 19 signoff sim signoff/vestigespur.toml vco_start --corner CORNER` on the schematic, about 20 minutes each on a machine shared with a CI run:

| figure | tt | slow | fast |
|---|---|---|---|
| startup_peak_v, V | 1.251 | 1.190 | 1.298 |
| startup_swing_v, V | 0.895 | 0.836 | 0.919 |
| startup_us, us | 0.96 | 1.11 | 0.79 |

The tank starts at every corner, slow included (ss, wcs passives, 125 C, 1.14 V), and the worst gate voltage of the whole start stays under the 1.65 V of the gate stress row. The swing at the end is within 0.02 V of the vco bench's swing figure (0.885, 0.823 and 0.915 V), so the amplitude loop has taken over without a peak. The project row vco_start_stress now holds startup_peak_v to at most 1.65 V at every corner.

At two crossings of the ranges, `nice -n 5 signoff sim signoff/crossings/crossings.toml vco_start --corner CROSSING` (schematic) gave 1.339 V, a swing of 0.977 V and 1.00 us at fast_wcs (ff, wcs passives, -40 C, 1.26 V), where the full-tail kick of the vco bench reached 2.10 V, and 1.172 V, 0.836 V and 0.90 us at slow_bcs (ss, bcs passives, 125 C, 1.14 V). The other two crossings were not run.

## Run time

The first version of the bench took 400,000 steps of 4 ps, 14.6 to 15.4 CPU minutes a corner in earlier runs and 30 to 39 on a shared machine. Its noise current never ran as written. ngspice draws a new trrandom value only at a time point that lands on the draw period, and with 4 ps steps that chain broke after the third draw, so the source held 1.81 uA (seed 1) from 20 ps to the end of the run. With steps of 8 ps or more the chain keeps running, and the breakpoint at every draw then cuts the steps so far that a run takes more time points than at 4 ps. Before the start the tank carries about 2 mV of kickback from the free-running divide-by-2.

The bench now holds one seeded draw of 2 uA rms across the tank from the first time point, takes 8 ps steps and uses the KLU solver. That halves the time points (200,000) and cuts the Newton iterations to about 0.6 of the first version's, since each longer step takes a few more. On the shared machine the fast corner took 17 CPU minutes against 39 before. A version with 10 ps steps ran all three corners in 13 to 15.3 CPU minutes:

| figure | corner | 4 ps, seed 1 | 4 ps, seed 2 | 10 ps | 8 ps |
|---|---|---|---|---|---|
| startup_peak_v, V | tt | 1.2513 | 1.2513 | 1.2519 | 1.2517 |
| | slow | 1.1903 | | 1.1912 | 1.1908 |
| | fast | 1.2981 | | 1.2971 | 1.2984 |
| startup_swing_v, V | tt | 0.8953 | 0.8953 | 0.8966 | 0.8962 |
| | slow | 0.8357 | | 0.8380 | 0.8371 |
| | fast | 0.9191 | | 0.9144 | 0.9199 |
| startup_us, us | tt | 0.9606 | 0.9609 | 0.9562 | 0.9594 |
| | slow | 1.1094 | | 1.1087 | 1.1091 |
| | fast | 0.7936 | | 0.7724 | 0.7974 |

A change of seed moves no figure by more than 0.3 ns or 0.03 mV, so what is left is the error of the longer step. With 10 ps steps the swing at fast read 4.7 mV low, and the start time, which follows the swing because the swing at 90% still rises by about 0.3 mV a ns, read 21 ns early. With 8 ps steps every corner is within 1.4 mV and 4 ns of the 4 ps run.

The figures came from `signoff sim signoff/vestigespur.toml vco_start --corner CORNER -j 1` on commit ca43426, the first version with post-processing lines added at slow and fast. Seed 2 and the 8 ps run at fast are the same run decks with `.option seed=2` or the step changed, run by ngspice in the run folder. The 8 ps figures at tt and slow, and the same ones again at fast, are from the bench as committed (schematic) in run D, the clean-clone `.ci/run` of commit b914aab, where the bench took 10.4, 9.6 and 10.5 CPU minutes at tt, slow and fast with the other benches sharing the cores (note 'CI: bench time-outs under load').

## Open

The full-tail start of the vco bench still overshoots, and gate_stress_start_v stays printed for a start that the chip does not make. The transient after a coarse code change during band search was not measured.
