# Quad bench time step

The quad bench took 3.1 to 3.9 CPU minutes a mismatch sample with a 2 ps maximum step, and its 36 extracted samples held the lock bench back in CI. Every time point of its two 14.8 ns runs was set by that maximum step (7,400 points a run at three Newton iterations each, none rejected), so the run time follows the step directly. We now run it with a 5 ps step, which takes 9,100 iterations a run instead of 22,200.

These are plain ngspice runs of the bench deck at tt, sample 1 (seed 1), with only the maximum step changed. The changes are against a 1 ps step.

| maximum step | iterations, 0.75 V run | error_deg | largest spacing change, deg | largest duty change, % | ivdd_ma |
|---|---|---|---|---|---|
| 1 ps | 44,400 | 0.5231 | | | 10.984 |
| 2 ps | 22,200 (0.3 V) | 0.5238 | 0.006 | 0.007 | 10.984 |
| 3 ps | 14,900 | 0.5241 | 0.006 | 0.008 | 10.984 |
| 4 ps | 11,200 | 0.5241 | 0.005 | 0.011 | 10.986 |
| 5 ps | 9,100 | 0.5269 | 0.011 | 0.015 | 10.988 |
| 6 ps | 8,000 | 0.5254 | 0.007 | 0.020 | 10.988 |
| 7 ps | 7,200 | 0.5404 | 0.020 | 0.026 | 10.988 |
| 10 ps | 5,600 | 0.5439 | 0.103 | 0.050 | 10.993 |

Up to 6 ps the spacings wander by about 0.01 degree from step to step with no trend. That is the size of the error from interpolating the edges linearly between time points, since the 2 ps run read at every third point moved by 0.006 degree. The duty cycles fall by about 0.003% for each ps of step. Above 6 ps the spacings move by a few hundredths of a degree. Leaving the step to the truncation error (20 ps maximum, trtol=1) rejected a third of its points and gave 0.95 degrees, so the bench keeps a fixed maximum step. The tool notes ask for 200 steps a cycle where jitter is measured. This bench measures a deterministic spacing with the tank phase exact at every step, so 45 steps a tank cycle are enough.

At the worst sample of each corner (tt sample 2, slow sample 11 and fast sample 6) the 5 ps step against the 2 ps step moved error_deg by at most 0.003 degree, every spacing by at most 0.009 degree, every duty cycle by at most 0.011% (always down) and ivdd_ma by at most 0.014 mA.

## What stays

The 10 ns wait stays. The self-bias settles with a time constant of about 2 ns, and at 10 ns the spacings are within 0.01 degree and the duty cycles within 0.05% of their final values (30 ns runs at tt, seeds 1 and 4). Starting the measurement at 8 ns moved error_deg by 0.03 degree and the duty cycles by 0.06%.

Fewer measured cycles would not shorten the run, because ivdd_ma averages the supply current from 10 ns to the end of the run. Ending the run 2 ns earlier moved that average by up to 0.02 mA, since the window does not hold a whole number of cycles.
