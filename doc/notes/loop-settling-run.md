# Settling run with a fitted oscillator

The whole transistor loop runs at 5 to 8 CPU seconds a simulated ns, so a 2 us settling run on transistors would take hours. The loop bench (model/looprun.py, benches/loop.sp) keeps the reference buffer, detector, pump, proportional RC, DTC, converter and bias on transistors, with the logic in d_cosim, and replaces only the oscillator and the multi-modulus divider. The oscillator's varactors stay on vp as its load, and every bias output that fed a replaced block ends in a diode.

The bench first measures the blocks at the corner with the model bench's own functions (model/characterise.py), so the fit and the model's inputs come from the same runs and nothing is cached. The runs that check the fit and the operating point of the start state go beside the block runs, in the same four ngspice slots. The oscillator's tuning law is linear about the lock band:

f = f_lock - coarse_step (coarse - 21) - fine_lsb (fine - 144) + kvp (vp - 0.6)

Here f_lock is the tank frequency at coarse 21, fine 144 and vp = 0.6 V, and the three slopes are the model's kvp, fine_lsb and coarse_step. va/vco_tune.va computes f from the bank bits and vp and drives it, in GHz, into the control input of an XSPICE d_osc. The d_osc integrates the phase and places each edge exactly, and the behavioural divider (benches/behav/loop_divider.sv) counts those edges in the same Icarus process as the logic. It reads p 14 input periods into each division cycle and launches div 0.8 ns after the terminal count, as the transistor divider does. The fine code's dither and vp both reach the law, so the integral and proportional paths both act.

## Run

The presets put the fitted oscillator on the word (fcw 29.7) at vp's rest level, and the DTC gain is preset from this corner's DTC LSB, as `loop.ideal_gain` computes it. A short pre-run with the detector held gives the feedback edge, and the reference is then placed so that the first comparison sees the feedback edge about 30 ps late. At 0.5 us the reference is delayed by 30 ps and the oscillator's free-running frequency rises by 1 MHz, both at the same reference edge. The run lasts 2.5 us, so the integral path's slow pole (about 0.9 us) has settled over the last 32 cycles.

The model (`loop.phase_error_response`, noise off) starts from the same codes, gain and first error, and from the logic's own state at the first compared edge, with the same steps at the same cycle. Its ripple on the converter is set to zero, because the fitted oscillator has no tank.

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

The step ceiling is set by the DTC, not the oscillator. On copies of the 80 ns pre-run deck at tt, with only the options changed, the spread of the feedback period during hold (which should be constant) was 5.6 ps rms with a 50 ps ceiling and `xtrtol=7`, 2.2 ps at 20 ps, and about 1 ps at 10 ps, which took three times as long. With `xtrtol=2` and a 50 ps ceiling it was 0.9 ps at 1.5 times the CPU time of the first, so the deck used that at first. The closed loop showed more, because the DTC's delay per cycle scattered by 3.1 ps rms about its line at slow, and the deck now uses `xtrtol=1` (see 'Agreement at slow, third attempt').

## d_cosim time reversal

When the solver throws away a step in which an input to the logic changed, Icarus has already advanced, and d_cosim prints "time reversal ... in Icarus Shim VPI". The input then reaches the logic up to one rejected step late. The lock deck, with its fixed 4 ps ceiling, does not show it. This deck does, a few times in each 80 ns pre-run, 5 times in the 2.5 us run at tt and 487 times at slow, mostly once in a reference cycle at a fixed phase. The bench counts these messages and prints the count (loop.logic_late_inputs) instead of failing the run, and every other error line still fails it. They fall at the divider's falling edge, where they cannot move a feedback edge (see the last section).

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

With the pump's extra charge in the model, `signoff sim signoff/vestigespur.toml loop --corner tt -j 1 --out build/work/agree/tt` gave the same transistor run (residual 3.75 ps rms, mean -11.42 ps, 6 time reversals, no slip) and model against transistors of 16.8%, in 36.8 bench minutes with other runs sharing the core. At fast (`--corner fast`) the transistor run was again the same (residual 2.45 ps rms, mean -19.35 ps, 510 time reversals, no slip), and the model against it 9.8%, in 34.7 bench minutes. The slow corner was not run with the new model; on the sign-off's slow record with the slow figures above the model gives 49%, against 31.7% without them (see 'Agreement at slow').

The model bench (`signoff sim signoff/vestigespur.toml model --corner CORNER -j 1`) with the pump's figures:

| figure | tt | slow | fast |
|---|---|---|---|
| jitter, ps rms | 1.27 | 0.909 | 0.451 |
| fractional spur, dBc | -50.97 | -49.99 | -52.62 |
| jitter-transfer peaking, dB | 0.710 | 0.509 | 1.182 |
| loop bandwidth, MHz | 1.526 | 1.779 | 1.352 |
| LMS settling, us | 1.853 | 8.933 | 10.41 |

## Static error: the pump's extra charge

At tt the transistor run and the old model agreed on the shape of the settling, but the transistor loop settled with the feedback edge 5 to 14 ps earlier than the model, and at fast 13 to 19 ps earlier. The cause is the pump. Over the settled cycles of the sign-off's tt run, vp 1.5 ns after each reference edge sat 3.7 mV above what the model's two pulses give from the level just before the edge, with the error that the detector saw. That is 3.3 fC of up charge a comparison that the model did not have, and at fast it was 9.6 mV (8.3 fC). Averaged over those cycles, vp swings to +8 mV and then -36 mV within the first 0.6 ns of the pulses at tt, so the switches and the nodes behind them move far more charge than the 2 to 7 fC that is left.

The detector deck of the characterisation shows the same pump on its own. vp is read across the fourth pulse with the edges aligned and with the feedback edge 20 ps early, and what the model's pulses do not explain is a straight line in the error (note 'Model characterisation'):

| corner | charge at zero error, fC | charge per ps of error, fC | as a share of icp_up |
|---|---|---|---|
| tt | 2.18 | -0.139 | -28% |
| slow | 0.51 | -0.101 | -23% |
| fast | 5.12 | -0.155 | -29% |

The tt and fast rows are the loop bench's own figures. The slow row is from a scratch run of the deck at four feedback offsets (-30, -15, 0 and +15 ps) with the same arithmetic. The model now carries both as `pump_offset` and `pump_slope`, a charge placed while both switches are on. Offset and slope were measured on the detector deck, never fitted to the loop run. Run on the sign-off's tt record with the bench's tt figures, the model's error over the last 100 cycles moves from -4.4 ps to -12.6 ps, against -12.6 ps in the transistor run, and the agreement from 46.2% to 16.5%. On the fast record with the fast figures it moves from 63.5% to 10.4%. The converter, which the old note suspected, accounts for much less. Its switch kicks vp by about +0.7 mV when it closes and -0.6 mV when it opens, once a conversion. In the bench's tt run with the converter's nets in the waveform, the codes read back from the comparator's decisions were on average 0.6 LSB above what the model's converter gives for the same vp at the sampling instant, over the last 18 conversions. That is about 0.8 ps of settled error, and it is left out of the model.

The offset alone was not enough. With only the charge at zero error, the model run on the sign-off's records went from 63.5% to 104% at fast and from 31.7% to 39.5% at slow. The larger up charge made the first conversion read 63 instead of 61, and the acquisition gear of the integral path then stepped the fine code by 8 LSB, which the transistor loop did not do. The slope, which weakens the pull on the large errors of the first cycles, brings both runs back onto the transistor's path. Seen with `loop.phase_error_response` on the records and block figures that the sign-off kept of each corner, outside the bench.

This is a property of the pump rather than a defect of the loop. The integral path takes up any static phase error, and the offset only moves where the feedback edge settles. The slope takes about a quarter off the proportional gain, which the model's jitter, peaking and bandwidth figures now include.

## Agreement at slow

At slow the pump's figures do not help. Run on the sign-off's slow record, the model with them agrees to 49% against 31.7% without, and its error over the cycles after the step lies about 5 ps below the transistor's. Over the settled cycles of that record, vp 1.5 ns after the edge sat 1 mV below what the deck's figures give, so the pump in the loop leaves about 0.8 fC less than in the detector deck at this corner, and the reason is not known. The transistor record of the sign-off has an rms error of only 11.3 ps, and its cycle-to-cycle spread is 2.9 ps rms against the model's 1.9 ps, so the spread alone is about a quarter of that rms. Most of the spread is a pattern at the word's 10-cycle period, 1.6 to 2.8 ps in the transistor run at every corner against 0.5 ps in the model, which points at the DTC's cancellation of the residue. The DTC deck drives the DTC from the transistor divider cell, and this bench drives it from a bridge with 40 ps edges, so its delay per code can differ. That is the next item to measure.

## Agreement at slow, third attempt

We compared the two runs cycle by cycle on the sign-off's slow record and on 400 ns copies of its loop deck, run with plain ngspice in build/work with the DTC's code bits, its ramp and the converter's nets added to the waveform. Each copy kept the sign-off's start, presets and logic image, so only the options or the start lines changed between them. The model was run on each record with `loop.phase_error_response` outside the bench. Four things part the runs, and three of them were not in the DTC's delay per code.

**The model's start.** The logic runs through the hold, so at the first compared edge the modulator had taken two steps and the sequencer had made one conversion. The model started both from reset. Its 10-cycle code sequence (91, 52, 13, 104, ...) ran two cycles behind the transistor's (13, 104, 65, ...), its conversions fell on cycles 1, 10 and 19 against 5, 14 and 23, and the conversion made during the hold, which reaches the integral path on cycle 3, was missing. On the sign-off's slow record the aligned start alone moves the agreement from 49.1% to 41.0%.

**The converter's held nodes.** The start state comes from an operating point in which the sampling switches are open, so the held node and the inner nodes of its capacitors float to whatever the leakage sets. They came out at 1.017 V at slow and 0.544 V at tt, and at vp's 0.630 V at fast. When the switch first closed during the hold, vp jumped by 71 mV at slow (-11 mV at tt), and the first conversions after the release read 17, 14, 17, 20 and 23 where the model's converter gives 48, 37, 34, 32 and 32 for the same vp. Forcing the transistor's first five codes into the model with the aligned start took the record from 45% to 29%.

**The DTC's delay per cycle.** With the DTC bits in the waveform, the delay from the divider edge to the feedback edge scattered 3.1 ps rms about a straight line through its codes, with no pattern in the code, the previous code, the divider period or the error. It was the solver. On the same 400 ns copy:

| options | scatter about the line, ps rms | error against the 10 ps run, ps rms | CPU s |
|---|---|---|---|
| `xtrtol=2`, 50 ps ceiling (sign-off) | 3.08 | 3.24 | 108 |
| `xtrtol=2`, 25 ps ceiling | 1.73 | 1.83 | 123 |
| `xtrtol=1`, 50 ps ceiling | 1.66 | 1.43 | 128 |
| `xtrtol=1`, 25 ps ceiling | 2.10 | 1.68 | 134 |
| `xtrtol=2`, 10 ps ceiling | 1.22 | 0 | 205 |
| `xtrtol=0.5`, 50 ps ceiling | stops with "Timestep too small" at 40 fs | | |

With the transistor's own delays put into the model in place of its DTC, the record went from 29% to 12%. The drive that the second attempt suspected is not the cause. On copies of the characterisation's DTC deck at slow, a 40 ps linear edge in place of the divider cell gives the same step from code 0 to 128 (1.7172 against 1.7177 ps a code), with every delay 15.5 ps shorter. What the deck does not see is the code changing from cycle to cycle. With the DTC clocked every 6.667 ns and the code alternating between 0 and 128, a code that follows a larger one is slower, by about what the capacitance switched off since the last cycle gives:

| corner | static LSB, 20th cycle, ps | code 0 after code 128, ps longer | per unit switched off, ps | code 128 after code 0, ps |
|---|---|---|---|---|
| tt | 1.337 | 3.40 | 0.027 | -0.73 |
| slow | 1.730 | 4.81 | 0.038 | -0.52 |
| fast | 1.038 | 1.78 | 0.014 | -0.52 |

The time of the change, 1.3 ns after the divider edge or 60 ps after the output edge as in the loop, makes no difference. In the loop runs the delay fits 0.014 to 0.024 ps per unit switched off, and the LSB 1.70 ps at slow against the deck's 1.72 ps. With 0.02 or 0.038 ps per unit in a scratch copy of the model, the 400 ns record with the other fixes moved from 8.8% to 8.2% and 9.0%, and the slow bench run below from 15.6% to 14.8% (0.014) and 16.2% (0.038), so this is left out of the model for now.

**The pump's kicks.** At slow the pump switches pull vp up to 37 mV below the model's wave between 0.4 and 1.2 ns after the reference edge, and vp is back within 1 mV of it by the 1.5 ns read. The charge left is small, but the oscillator follows vp through the whole dip. Over 0.3 ns before to 1.5 ns after each edge, vp minus the model's wave gave these areas:

| corner | loop, at zero error | loop, per ps of error | detector deck, aligned | detector deck, 20 ps early |
|---|---|---|---|---|
| tt | -7.6 mV ns | +0.11 mV ns | -7.9 mV ns | -8.3 mV ns |
| slow | -15.5 mV ns | -0.01 mV ns | -15.9 mV ns | -15.0 mV ns |
| fast | -0.9 mV ns | +0.16 mV ns | -2.8 mV ns | -3.9 mV ns |

The loop columns come from the sign-off's records, cycles with a converter switch edge in the window left out. At slow the dip moves the oscillator by 0.39 ps every comparison, and the proportional path has to meet it with about 1.9 fC of up charge. The deck shows the same dip, so the characterisation now reads the two areas from its detector runs as `pump_area` and `pump_area_slope` (note 'Model characterisation'), and the model adds that area to vp's in every comparison. The 0.8 fC that the second attempt found missing at the 1.5 ns read is a smaller matter. The extra charge read there in the loop runs is flatter than the deck's line (-0.03 against -0.10 fC a ps at slow), but the loop's line made the agreement worse, so the deck's line stays.

### Fixes

| file | change |
|---|---|
| model/looprun.py | the held nodes and the inner nodes of their capacitors start at the filtered input each side tracks (`tracked_start`) |
| model/looprun.py | the logic's state at the first compared edge is read from the run: the modulator's steps from the DTC code of the first 8 cycles, the LFSR, gap and pending conversion from the rises of sample; the model starts from it |
| model/loop.py | `Run.logic` and `phase_error_response(logic=...)` (residue, LFSR, gap, pending conversion), reset by default |
| model/loop.py, model/characterise.py | `pump_area` and `pump_area_slope` from the detector deck, added to vp's area each comparison |
| benches/loop.sp | `xtrtol=1` |

Every figure the model uses still comes from the block runs of the bench's own characterisation.

### Results

`taskset -c 5,6 signoff sim signoff/vestigespur.toml loop --corner CORNER -j 1 --out build/work/agree2/CORNER` (slow from `--out build/work/agree2/slow2`):

| figure | tt | slow | fast |
|---|---|---|---|
| coarse, fine preset | 21, 215.64 | 21, 126.70 | 21, 231.66 |
| DTC gain register | 10804 | 8345 | 13955 |
| worst fit error at the check points, MHz | 1.738 | 2.097 | 1.239 |
| first error after the release, ps | 41.7 | 34.3 | 44.6 |
| logic start: residue, LFSR, gap, pending conversion | 26214, 22979, 4, 3 | 26214, 22979, 4, 3 | 26214, 22979, 4, 3 |
| slips | 0 | 0 | 0 |
| residual over the last 32 cycles, ps rms | 1.653 | 1.567 | 1.095 |
| mean error over the last 32 cycles, ps | -10.74 | -2.127 | -19.02 |
| model's residual, ps rms | 1.326 | 1.11 | 1.172 |
| model against transistors, % | 13.14 | 15.64 | 18.79 |
| d_cosim time reversals | 49 | 514 | 487 |
| CPU minutes of the 2.5 us run | 20.22 | 23.28 | 28.44 |
| bench minutes | 25.84 | 31.28 | 36.54 |
| time points | 154,840 | 140,807 | 156,420 |

A first slow run, before the bench printed the logic start as four numbers, gave the same figures in 15.77 CPU minutes and 22.45 bench minutes on a quieter machine. The runs shared the machine with other jobs (a CI run during fast and the second slow run), so the minutes are not comparable with the sign-off's. On the 400 ns copies `xtrtol=1` took 19% more CPU time than `xtrtol=2`, which at the 29.8 CPU minutes of the sign-off's slow run would be about 6 minutes.

Run on each bench's own records outside the bench, the parts of the model move the agreement like this:

| model | tt | slow | fast |
|---|---|---|---|
| as in the bench | 13.1% | 15.6% | 18.8% |
| without the kick area | 6.7% | 31.5% | 15.9% |
| started from reset | 9.5% | 18.9% | 10.3% |
| neither | 11.3% | 40.5% | 8.3% |
| started from the logic's state without the pending conversion | 9.0% | 16.0% | 13.0% |

At slow both parts are needed. At tt and fast each of them costs agreement, and fast ends 1.2 points inside the limit. Two things that the model lacks show there. The converter reads higher in the loop than the model's converter does for the same vp at the sampling instant: by 0.7 LSB at tt, -0.4 LSB at slow and 2.3 LSB at fast over the last 18 conversions, and by 4 LSB at fast in the first ones, including the conversion from the hold (34 against 30). The pending conversion therefore starts the model's integral path from a different average at fast. And at tt the model with the kick area settles about 2.5 ps above the transistor run, although the loop shows the same area as the deck (-7.5 mV ns at zero error). The pump's net charge read 1.5 ns after the edge in the loop runs is flatter than the deck's line at tt as well (-0.04 against -0.14 fC a ps), but the loop's line made the agreement worse at both corners where it was tried (26% at tt, 39% at slow). The converter's reading at fast is the next item to measure, in the converter deck with vp moving as the pump moves it. The DTC's delay scatters 1.36 ps rms about its line over the 363 cycles of the slow run.

The model bench (`signoff sim signoff/vestigespur.toml model --corner CORNER -j 1`) with the kick area:

| figure | tt | slow | fast |
|---|---|---|---|
| jitter, ps rms | 1.276 | 0.923 | 0.489 |
| fractional spur, dBc | -50.96 | -48.85 | -50.76 |
| jitter-transfer peaking, dB | 0.713 | 0.526 | 1.102 |
| loop bandwidth, MHz | 1.538 | 1.744 | 1.382 |
| LMS settling, us | 1.853 | 8.933 | 10.41 |

### Failed steps

The first tracked start set only `xadc.vs` and `xadc.vn`. The inner node of each cmim capacitor on them kept its 1.017 V, and vs was back at 0.96 V 10 ps into the run. Seen on a 400 ns copy of the slow loop deck with the two lines changed. `xtrtol=0.5` stopped at the first step (see the table above). Before the kick area was found, the pump lines read from the loop runs were put into the model on the 400 ns record, and gave 25 to 31% against 26% with the deck's line, so the pump's net charge was not the cause.

## d_cosim time reversals and one-period jumps

In the sign-off of commit 791ea5b the tt, slow and fast runs had 6, 561 and 515 time reversals, and no slip or one-period jump at any corner. At slow and fast every reversal fell 1.1 to 1.3 ns (slow) and 1.45 to 1.65 ns (fast) after a feedback edge. That is where the behavioural divider's output falls, 10 oscillator periods after its terminal count, and the solver rejects a step when the DTC answers that edge. The only logic input that changes there is the oscillator's, so a late input moves the divider's falling edge by up to 30 ps, and nothing that sets a feedback edge. The next terminal count is 5 ns away, and the modulus is read 14 periods into the cycle, about 1 ns after the feedback edge reaches the logic at slow. The two jumps of the earlier slow run were not seen again, so their cause is not settled.
