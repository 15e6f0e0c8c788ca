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
