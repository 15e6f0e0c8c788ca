# Settling run with a fitted oscillator

The whole transistor loop runs at 5 to 8 CPU seconds a simulated ns, so a 2 us settling run on transistors would take hours. The loop bench (model/looprun.py, benches/loop.sp) keeps the reference buffer, detector, pump, proportional RC, DTC, converter and bias on transistors, with the logic in d_cosim, and replaces only the oscillator and the multi-modulus divider. The oscillator's varactors stay on vp as its load, and every bias output that fed a replaced block ends in a diode.

The bench first measures the blocks at the corner with the model bench's own functions (model/characterise.py), so the fit and the model's inputs come from the same runs and nothing is cached. The oscillator's tuning law is linear about the lock band:

f = f_lock - coarse_step (coarse - 21) - fine_lsb (fine - 144) + kvp (vp - 0.6)

Here f_lock is the tank frequency at coarse 21, fine 144 and vp = 0.6 V, and the three slopes are the model's kvp, fine_lsb and coarse_step. va/vco_tune.va computes f from the bank bits and vp and drives it, in GHz, into the control input of an XSPICE d_osc. The d_osc integrates the phase and places each edge exactly, and the behavioural divider (benches/behav/loop_divider.sv) counts those edges in the same Icarus process as the logic. It reads p 14 input periods into each division cycle and launches div 0.8 ns after the terminal count, as the transistor divider does. The fine code's dither and vp both reach the law, so the integral and proportional paths both act.

## Run

The presets put the fitted oscillator on the word (fcw 29.7) at vp's rest level, and the DTC gain is preset from this corner's DTC LSB, as `loop.ideal_gain` computes it. A short pre-run with the detector held gives the feedback edge, and the reference is then placed so that the first comparison sees the feedback edge about 30 ps late. At 0.5 us the reference is delayed by 30 ps and the oscillator's free-running frequency rises by 1 MHz, both at the same reference edge. The run lasts 2.5 us, so the integral path's slow pole (about 0.9 us) has settled over the last 32 cycles.

The model (`loop.phase_error_response`, noise off) starts from the same codes, gain and first error, with the same steps at the same cycle. Its ripple on the converter is set to zero, because the fitted oscillator has no tank.

| figure | meaning |
|---|---|
| loop.slips | index jumps between paired reference and feedback edges after the release |
| loop.residual_ps | rms of the error about its mean over the last 32 reference cycles |
| loop.model_error_pct | rms of (transistor minus model) per-cycle error over the run, over the rms of the transistor error |
| loop.fit_error_mhz | worst difference between the law and the tank at three check points |
| loop.logic_late_inputs | d_cosim time-reversal messages (see below) |

## Choice of oscillator

Two stand-ins were timed on 50 ns of the loop deck at tt from the same start, in scratch variants of benches/loop.sp run with plain ngspice (the integrator's module is not kept):

| stand-in | step ceiling | CPU s a simulated ns | divider period error |
|---|---|---|---|
| Verilog-A phase integrator, sine into an adc_bridge | 50 ps | 0.33 | up to 0.19 oscillator periods |
| Verilog-A phase integrator, sine into an adc_bridge | 5 ps | 1.45 | 0.011 periods |
| Verilog-A tuning law into d_osc | 50 ps | 0.24 | 0.002 periods |

With the integrator, the edge is only found where a time point falls, so its accuracy needs tank-rate steps. The d_osc computes its next edge from the phase, so the step is free to follow the transistor blocks.

## Time step

The step ceiling is set by the DTC, not the oscillator. On copies of the 80 ns pre-run deck at tt, with only the options changed, the spread of the feedback period during hold (which should be constant) was 5.6 ps rms with a 50 ps ceiling and `xtrtol=7`, 2.2 ps at 20 ps, and about 1 ps at 10 ps, which took three times as long. With `xtrtol=2` and a 50 ps ceiling it was 0.9 ps at 1.5 times the CPU time of the first, so the deck uses that.

## d_cosim time reversal

When the solver throws away a step in which an input to the logic changed, Icarus has already advanced, and d_cosim prints "time reversal ... in Icarus Shim VPI". The input then reaches the logic up to one rejected step late. The lock deck, with its fixed 4 ps ceiling, does not show it. This deck does, a few times in each 80 ns pre-run, 5 times in the 2.5 us run at tt and 487 times at slow, mostly once in a reference cycle at a fixed phase. The bench counts these messages and prints the count (loop.logic_late_inputs) instead of failing the run, and every other error line still fails it. Whether such a message can move a divider edge is not settled (see the open items below).

## Results

From `signoff sim signoff/vestigespur.toml loop --corner CORNER -j 1` on the helper branch, before the converter's new sampling switches, the DTC bit fit and the integral gain of 2^-7 were merged, schematic:

| figure | tt | slow | fast |
|---|---|---|---|
| coarse, fine preset | 21, 215.59 | 21, 126.63 | 21, 231.63 |
| DTC gain register | 10804 | 8345 | 13955 |
| worst fit error at the check points, MHz | 1.74 | 2.10 | 1.24 |
| first error after the release, ps | 44.0 | 41.9 | 45.7 |
| slips | 0 | 0 | 0 |
| residual over the last 32 cycles, ps rms | 2.50 | 2.95 | 1.68 |
| mean error over the last 32 cycles, ps | -4.32 | -0.06 | -13.8 |
| model against transistors, % | 44.1 | 93.2 | 66.0 |
| d_cosim time reversals | 5 | 487 | 470 |
| CPU minutes of the 2.5 us run | 20.0 | 20.0 | 25.5 |
| bench minutes, with the characterisation | 28.5 | 27.6 | 35.4 |

The fit check compares the law with the tank (benches/model_vco.sp) at coarse 21, fine 100, vp 0.6 V; coarse 20, fine 180, vp 0.5 V; and coarse 22, fine 110, vp 0.7 V. At tt the law was 1.74 MHz low, 1.73 MHz high and 1.73 MHz low there, about 4.6 fine LSB or 0.04%, from the bank's own curvature away from fine 144. The fitted oscillator does not need to match the tank closely, since its presets come from the law itself, but the model's slopes are the same as the law's.

In the sign-off of commit 791ea5b, with those merged, the bench gave no slip at any corner, residuals of 3.75, 2.82 and 2.45 ps rms, mean errors of -11.4, -1.1 and -19.4 ps over the last 32 cycles, and model against transistors of 46.2, 31.7 and 63.5% at tt, slow and fast, in 31.7, 30.1 and 32.1 bench minutes.

## Open: model agreement

At tt the transistor run and the model agree on the shape of the settling (the first 20 cycles within about 5 ps, and the step response from -38 ps within a few ps), but the transistor loop settles to a mean of -5.0 ps over its last 100 cycles and the model to +1.2 ps. That offset is 6.3 ps of the 7.9 ps rms difference, and the transistor run's cycle-to-cycle spread (2.5 ps rms against the model's 0.5) makes most of the rest. The static error of the model follows the converter's offset at about -1.4 ps a mV (model runs with the tt inputs, outside the bench), so the offset would take the converter about 4 mV off the figure that the converter bench measures (-1.1 mV). Where that difference arises in the loop is not traced yet. At fast the same happens with a larger offset (-13.3 ps against the model's +2.7 ps over the last 100 cycles, a mean difference of 16.6 ps). In the settled tt run, vp at the converter's sampling instant averages 0.6000 V, while the model's converter centres at 0.6018 V (v_ref less the measured offset), which accounts for about 2.5 ps of the tt offset. The next step is to probe the converter's codes and vp at the sampling instant in the settled run and compare them with the model's.

## Open: one-period jumps at slow

At slow the transistor run's error jumped by +228 ps between the 6th and 7th reference cycles after the release, and by +213 ps between the 16th and 17th, each close to one oscillator period (224 ps). The loop pulled both back within about 50 cycles with no slip, and the last 32 cycles are clean (2.95 ps rms), but the jumps make most of the 93% model difference there. A jump of one period means the divider counted one input period too many or missed a d_osc edge. The time reversals are the first suspect, since slow has about a hundred times as many as tt, although none fell within those two cycles. The next step is a run at slow with the divider's count and modulus written out, and one with a 20 ps step ceiling, which gave no reversal in the 80 ns pre-run at tt.
