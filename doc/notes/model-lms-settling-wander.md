# LMS settling figure and the gain's wander

The first settling figure, taken on a single run with the gain smoothed over 32 conversions, printed 150 us at 29.5 and 30.125, while the gain had come within 1% in under 2 us. With the RTL's step (STEP_SHIFT of 0) every update moves the gain by up to about 0.5 DTC LSB a period, 0.3%, and the converged gain wanders by about 1% peak. One late excursion past 1% set the figure. A longer running mean moved the figure to its own half-width instead.

Fix: the settling time is now measured on the mean gain of eight runs with different seeds, which keeps the convergence and removes the wander. The wander itself stays in every run and is part of the jitter and spur figures. Halving the step (STEP_SHIFT of 1) would halve it at the cost of twice the settling time.

Shown by `python3 -m model.bench --params tests/cases/model_params_plan.json` before the change.
