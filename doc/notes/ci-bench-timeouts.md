# CI: bench time-outs under load

The CI run of commit 6c8e8c7 failed after 5426 s with SIGNOFF FAIL on the specification rows, where the same commit's parent had given SIGNOFF OPEN in 58 minutes on a clean clone here. Only the end of the CI output was kept, so the failing item was not seen directly. The planted faults took 1285 s there against 660 s here, so that machine ran the benches about half as fast.

We repeated the run on a clean clone with `.ci/run` confined to four of the eight cores (`taskset -c 0-3`, so signoff ran four benches at a time), while other work used the remaining cores and each ngspice run went 1.2 to 1.7 times slower than in the earlier run. The loop bench at fast stopped with "loop: ngspice ran out of time" at its own 40-minute limit, and the loop bench at tt finished in 39.5 minutes. Signoff starts the long benches in the order of the rows that use them, after the short block benches, so lock, loop and cycles run together, and the loop and cycles benches run at a lower priority so that the lock bench keeps its cores. Under load they take longer than their time-outs of 45 and 55 minutes allowed, since those were set from runs on an idle machine.

The cycles and loop benches now have time-outs of 90 and 80 minutes, with their own limits two minutes inside. The lock bench keeps the 60 minutes of its issue. To shorten it, its pre-runs now start on fine code 207, where the tank sits on the word at tt, so that the first pre-run usually is at the preset's whole code and stands in for the third (model/lockrun.py). That saves one 80 ns pre-run, about 5.4 minutes of the bench's 35. Where the preset lands on another whole code, the third pre-run runs as before.

The clean-clone run of commit 277e94f on all eight cores then ended in SIGNOFF OPEN after 81 minutes, with every ngspice job about 1.5 times slower than the day before. The lock bench took 44.0 minutes (the first pre-run stood in for the third), the loop bench 45 to 48 minutes and the cycles bench 41 to 46. Under the old time-outs the loop bench would have failed again. The whole of CI used 493 CPU minutes, so a machine with half the cores would need about the 120 minutes that CI allows; the next step to cut is the cycles bench, whose three pre-runs and two held stretches take about 150 CPU minutes over the three corners.

## The clean-clone run of commit d52bbc3

With quadgen extracted in the quad, lock and cycles benches, the clean-clone `.ci/run` of commit d52bbc3 ran on a machine where the lock deck took 34.5 to 36.6 ms a time point, busy or idle, against 19 ms in the run of commit 277e94f. The quad bench's 36 extracted mismatch runs, at about 7 CPU minutes each, held the lock, loop and cycles benches back until 55 minutes in. The lock bench then ran out of its 60 minutes in its 0.45 us run. The model bench, at its lower priority behind the block benches, ran out of its 30 minutes. The loop bench ran out of its 80 minutes at every corner, and the cycles bench ran out of its 90 at fast. The cause is the machine's speed, not load: the same lock run, repeated outside signoff with a longer limit, took 62.5 CPU minutes and 77.6 minutes in all.

The model bench now has 50 minutes, since it is starved while the block benches run. The lock bench keeps its 60 minutes and fits them only on a machine about 1.3 times faster than that one. The fix that is still to build is to start the measured run on the recorded presets beside the pre-runs, and to keep it only where the pre-runs agree with them. That saves the 15 minutes of pre-run that the bench now spends before its run.

## The clean-clone run of commit 18cac62

A clean-clone `.ci/run` of commit 18cac62, with the model bench's 50 minutes and the gate-level case in the flow bench, passed on a machine that ran about twice as fast as the one of commit d52bbc3 (pytest took 148 s against 5 minutes, signoff/quadgen.toml 4.5 minutes against 11). The whole run took 97 minutes and 499 CPU minutes and ended in SIGNOFF OPEN with dtc_jitter the only open row. The specification rows took 4618 s and the planted faults 788 s. The lock bench started 43 minutes in, behind the quad bench's 36 samples, and took 36.4 minutes (29.3 CPU minutes, 113,767 time points). The cycles bench took 28.6 to 32.6 minutes a corner, and the loop bench about 39 minutes at each corner.

For the first 25 minutes, block simulations of other work ran beside it under `nice -n 19`. The kernel groups processes by session (autogroup) and shares the cores between the groups before it looks at nice, so these simulations took about as many cores as the run itself. With autogroup switched off (`/proc/sys/kernel/sched_autogroup_enabled` at 0) the niced simulations fell to about a tenth of a core each. The 97 minutes therefore include some load from outside the run. Within one run, signoff's own lower priority for the loop, cycles, model and flow benches works as intended, since they are in the run's own group.

## Cutting CI's time: the clean-clone runs of commits ed69642 and b914aab

The clean-clone `.ci/run` of commit ca43426, on another machine, took 102.5 minutes and 598 CPU minutes. Its lock bench could start only once the quad bench's 36 samples were done, its pre-runs (two of 80 ns) ran before the measured run, every bench waited for pytest and signoff/quadgen.toml, the project's block rows waited for a free core behind the lock, loop, cycles and flow benches, and vco_start ran last at about 15 minutes a corner. The aim was an hour and 350 CPU minutes on 8 cores, with every bench, row, corner, sample and fault kept and no limit or check eased.

### What changed, and why

- `make test` runs pytest and the two configurations side by side (`make -j 3 --output-sync=target`), each one's output printed whole as it ends. `make signoff` still runs them one after the other.
- The lock and cycles benches start their measured runs on the presets that the pre-runs found at the corner on the same circuits (model/lockrun.py, RECORDED), beside the pre-runs, which still run in full. A run stands only where the pre-runs agree with those presets: the same coarse and whole fine codes, the fine code within 0.01 and the feedback edge and release within 1 ps. Otherwise it is stopped and run again on the pre-runs' presets. The recorded presets are not results of another bench: they only decide what to start early, and the bench's own pre-runs still decide what stands (tests/test_lockrun_presets.py feeds agreeing, disagreeing and non-finite presets in both orders).
- The pre-runs stop at 75 ns instead of 80. The detector's release falls at 73.6 ns in every pre-run at the three corners (73.614, 73.658 and 73.574 ns), and the pre-run needs the last feedback edge before it. A stop at 62 ns was tried first, and the new check that a pre-run must hold the release failed it, as intended.
- The model bench's characterisation runs four decks at a time after their needs (model/characterise.py), with the first failure stopping the rest; its decks and figures are unchanged, and model_params.json came out byte-identical at tt. The loop bench's fit check and start state run in the same four slots.
- The model bench's LMS-settling runs stop at the end of the calibration. The model steps cycle by cycle with one random draw a cycle, so the gain trace up to that point is the same bit for bit (11 words at tt compared), at about 7 CPU seconds a corner instead of 91.
- The quad bench takes a 5 ps maximum step instead of 2 ps (note 'Quad bench time step').
- The vco_start bench holds one seeded noise draw, takes 8 ps steps and uses KLU (note 'VCO: start-up overshoot and the tail filter as a soft start', section Run time). Its row is the first of the project's own rows, so that it starts as soon as a core is free.
- The flow bench clears the caller's make flags (below).

The loop bench's 2.5 us settling run and its 50 ps step ceiling with `xtrtol=1` were examined and kept. The length lets the integral path's slow pole (about 0.9 us) settle before the last 32 cycles, on which the residual row is taken, and the model's agreement row is taken over the whole run, so a shorter run would change both figures; the step was chosen for the agreement at slow (note 'Settling run with a fitted oscillator', section Time step). The DTC-bit fault stays on the fractional spur of the model bench rather than on the dtc bench's INL row: the specification asks that one of the two circuit faults move a row of the model, and the other (bias_no_startup) moves a block row. Its three model runs took 18.2 CPU minutes in run D.

### The flow bench under a parallel make

The clean-clone run of commit ed69642 took 85.7 minutes and 613 CPU minutes and ended in SIGNOFF FAIL: all four rows of the flow bench gave no value, because the stock flow stopped at once with "No rule to make target .../2_1_floorplan.sdc". The flow bench (flow/run.sh) calls the stock flow's make, and under `make test`'s parallel make that make took the caller's -j and jobserver from MAKEFLAGS and ran the flow's steps out of order. A plain `make -j 3 --output-sync=target` calling flow/run.sh beside a second target gave the same failure in seconds. flow/run.sh now unsets MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES before it calls the flow, and the same test then ran the whole flow (11.8 minutes, route_violations 0, setup slack 0.038 ns, hold slack 0.056 ns, gate_level_failures 0). Its lock figures and its settling run at tt were those of run D below; the rest of its table was not kept.

### Run D: the clean-clone run of commit b914aab

`.ci/run` in a clean clone of commit b914aab on 8 cores, with an empty HOME and CI=true and nothing else running, took 75.2 minutes and 556 CPU minutes (`time`: 553.2 minutes user, 2.5 system; the kernel's own count over the run agrees). pytest took 11.0 minutes beside the sign-off (357 passed), signoff/quadgen.toml ended in SIGNOFF PASS, and signoff/vestigespur.toml's rows took 4105 s (38 of 39 met, dtc_jitter pending) and its faults 404 s (3 of 3 caught), ending in SIGNOFF OPEN.

The profile was taken by sampling every 3 s the CPU time of each process whose working folder lies in the clone, grouped by run folder; start and end are minutes after the run began, and CPU is the sum over the folder's processes. The sampled processes account for 546 of the 556 CPU minutes; pytest's own simulations, which run in temporary folders, are most of the rest.

| bench | start, min | end, min | CPU minutes |
|---|---|---|---|
| vco, 3 corners | 0.1 | 8.4 | 19.6 |
| dtc, 3 corners | 0.1 | 6.3 | 13.6 |
| quad, 36 extracted samples | 0.2 | 18.3 | 67.2 |
| model, 3 corners | 0.2 | 13.2 | 21.7 |
| pfdcp, 3 corners | 6.2 | 11.3 | 9.7 |
| lock, tt | 17.2 | 52.8 | 46.6 |
| loop, 3 corners | 17.2 | 68.4 | 105.6 (33.1 to 36.5 each, 48 to 51 minutes each) |
| cycles, 3 corners | 17.7 | 52.1 | 136.4 (42.2 to 48.9 each, 32 to 34 minutes each) |
| logic | 18.4 | 19.7 | 1.3 |
| flow and its gate-level case | 20.0 | 50.0 | 25.1 |
| vco_start, 3 corners | 49.6 | 61.4 | 30.5 |
| dtc_jitter, adc_comparator (36 samples), bias, vco_drift | 52.2 | 66.3 | 8.7 |
| quad_fmax, 3 corners | 56.7 | 66.2 | 19.3 |
| mmd, 3 corners | 60.1 | 66.8 | 11.7 |
| adc, 3 corners | 64.0 | 67.4 | 7.0 |
| faults (dtc_bit4_half_weight 18.2) | 68.5 | 74.3 | 18.7 |

In the run of commit ca43426 the specification rows began only after pytest and signoff/quadgen.toml, about 8 minutes in, and the lock bench 22 minutes after them. Here the lock bench starts 17 minutes after the run began and takes 35.7 minutes against 39.9 (35.5 CPU minutes and 113,767 time points for the run itself, with the pre-runs beside it). The cycles bench takes 32 to 34 minutes a corner, as before, with its pre-runs now beside its runs; a quad sample takes 1.9 CPU minutes (3.1 to 3.9 minutes there), the model bench 7.0 to 7.4 CPU minutes a corner (about 9 minutes there), and vco_start 10 minutes a corner (15 there), beside the long benches rather than after them. The loop bench is now the tail: its characterisation and pre-run take about 13 minutes under load before its 2.5 us run can start, the run takes 36 to 38 CPU minutes (as the bench prints them), and its three corners end 65 to 68 minutes in, after which the faults take 6.

The same lock run took 29.3 CPU minutes in run A (15.5 ms a time point) and 35.5 here (18.7 ms), and ngspice runs differ from machine to machine by more than that (note sections above), so this machine was about 1.2 times slower than run A's. On the machine of the ca43426 run the figures are not known.

### The figures against run C

Every figure of the sign-off table of run D was compared with the README's table, which holds run C's figures (equal to run A's). All are the same to the digits printed there, at every corner: the oscillator range, overlap, fine span and gate stress; the DTC range, INL and jitter; the reference spur, ripple, pump mismatch and detector hold; the comparator offset and code error; divide-by-2 fmax, divider count, bias start-up and drift; the model's jitter (0.8195, 1.006, 0.4396 ps), spur (-50.75, -49.34, -52.03 dBc), peaking (0.6667, 0.5325, 1.144 dB), bandwidth (1.548, 1.751, 1.389 MHz) and LMS settling (1.8, 8.933, 10.69 us); the lock bench's no slip, 3.8508 ps rms about -17.4944 ps, 20.5806 mW and preset 151.503 (the same digits as run A); the settling run's no slip, residuals of 1.486, 1.247 and 1.114 ps and the model's agreement of 12.92, 15.9 and 17.73 %; the ten cycles' count error 0 and correction sign 1 at every corner, on the fine presets 151.503, 74.104 and 188.316 that the pre-runs found; the logic, reset and flow rows (setup slack 0.038 ns, hold slack 0.056 ns). Two benches changed their step and moved in the last digits: the quad bench's worst sample per corner went from 1.2620, 2.8588 and 1.5605 degrees to 1.2625, 2.8558 and 1.5607 (within the 0.01 degree that its edge interpolation wanders), and vco_start's peak from 1.2513, 1.1903 and 1.2981 V to 1.2517, 1.1908 and 1.2984 V (within 1.4 mV and 4 ns of the 4 ps run on swing and start time).

### Not met

Run D took 75 minutes and 556 CPU minutes, against an hour and 350 CPU minutes. The wall time is over by a quarter, and most of it is the loop bench, which starts at 17 minutes and needs about 50 at a lower priority with the cores full. The CPU is over by 60 %, and no step or length change of the kind made here closes that: the cycles (136), loop (106), quad (67) and lock (47) benches are 64 % of it. The cuts still open, with their sizes in run D:

- The cycles bench runs four 75 ns transistor runs a corner, two of them pre-runs whose held stretch its late and early runs repeat. If the late and early runs measured their own held stretch and the bench judged from it whether their start is good enough for ten cycles (their start error of 30 ps needs the feedback edge to a few ps, not to the 1 ps and 0.01 code that the lock bench's 0.45 us run needs), the two pre-runs could go: about 68 CPU minutes. In run D the late and early runs, started on the recorded fractional presets, had the same feedback edges before the release as the pre-run at the preset's whole code to within 0.4 ps at every corner (at tt the last three before the release at 59.9288, 66.5948 and 73.2628 ns in the pre-run, 59.9291, 66.5950 and 73.2631 ns in the early run), read from the runs' waveforms in their run folders. What the runs do not give is the fine LSB, which the second pre-run measures; for ten cycles a bound would do, since a fine code 0.1 off moves the feedback edge by under 1 ps over the 12 periods of the run.
- The loop bench's transistor run could start on recorded inputs beside its characterisation, as the lock bench's does, and stand only where the characterisation agrees. That would not cut CPU but would take about 13 minutes off the tail.
- The loop bench repeats the model bench's characterisation at each corner (about 13 CPU minutes a corner), since benches share no results.
