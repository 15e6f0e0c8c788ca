# Logic: lock never declared from the reset gain at the slow corner

The LMS runs only in lock, so lock has to be declared while the DTC gain is still the reset preset of 168.0 LSB a period. With the slow corner's block figures the plant's gain is 129.5 LSB a period at words near 29.96 (DTC LSB 1.721 ps), so the preset is about 30% high. The detector judged each code on its own and wanted 16 codes in a row within 16 codes of mid-scale. At some words a little under 30 that run never came: the loop sat with lock at 0, lol at 0, cal_status at 00 and the gain at 168.00, and nothing reported a failure.

The slow corner's figures are those that the model bench measured at slow (`signoff sim signoff/vestigespur.toml model --corner slow` on commit 8100d61), kept as tests/cases/model_params_slow.json. The logic bench gives them to its plant in four cold starts from reset at 29.947, 29.964, 29.974 and 29.984. On the logic of commit 8100d61 (`SIGNOFF_DIR=... bash tests/logic_bench.sh` with the new cases), 29.964 never calibrated within 1 ms, and the bench printed `failures = 4` with the stress cases below. The 252 cold starts of `make acquisition`, run on the same logic with the slow figures, found two words that never calibrated within 1 ms (29.964 and 29.978), and seven more that took 287 to 460 us against 228 us at most words.

## Cause

Until the LMS has run, each code carries the residue error of its own cycle, which spans about 30% of an oscillator period here. At words a little under 30 the residue moves slowly from one cycle to the next, so the proportional node also holds part of the previous cycles' error, and the codes spread further. After the search at 29.964 the codes ran from 17 to 57, against the window of 16 to 48 (a monitor on code_valid, added to the bench for this run and not kept). Sixteen codes in a row inside the window then rarely or never came, so neither lock nor the calibration that would have narrowed the spread happened.

## Fix

Lock is now judged on the running average of four conversions, the average that already drives the integral path. The LFSR spreads the conversions 8 or 9 cycles apart, so the four residues of an average differ, and the average stays much nearer mid-scale than the codes. Lock is declared after 16 averages in a row within 16 codes of mid-scale.

The first attempt judged loss of lock on the same window, 8 averages in a row outside it. With the slow figures every word of the sweep then calibrated within 242 us of the reset. A slow stress set (tests/cases/model_params_slow_stress.json, written by hand with a 1.79 ps DTC LSB, 0.718 pF on the proportional node, a 1.006 mV converter LSB with vref at 33.4 codes and a 2.315 ns sample) showed a false loss of lock at 29.118, 29.882 and 30.118. Lock came, then lol rose during the calibration, and the relock ended calibrated only at about 429 us, with lol left set. At those words the fraction is near 2/17 or 15/17, where 8 and 9 cycles both move the residue by about 1/17, so the four conversions of an average see almost the same residue and the average follows each code. In 59 cold starts with the stress set at words within 0.01 of those three, run on the fixed logic with a monitor on sum_valid (not kept), the average went up to 26.5 codes from mid-scale after lock, more than 16 codes out for up to 11 averages in a row, but more than 24 codes out for at most 2. The logic of commit 8100d61 also lost lock at 29.882 with the stress set.

Loss of lock now takes 8 averages in a row more than 24 codes (about 44 ps) from mid-scale. A loop that slips cycles sits at the converter's ends, where that test still holds, and the fine-end check and the reference watchdog are unchanged.

## Runs

| run | logic | result |
|---|---|---|
| logic bench, 33 cases (`SIGNOFF_DIR=... bash tests/logic_bench.sh`) | commit 8100d61 | `failures = 4`: 29.964 not calibrated (3 checks), 29.882 with the stress set lost lock once (1 check) |
| the same | this change | `failures = 0`, 2.6 minutes on one core |
| `make acquisition`, slow figures, 252 words | commit 8100d61 | 2 words not calibrated within 1 ms, 7 more from 287 to 460 us |
| the same, stress set | loss window equal to the lock window | 3 words with a loss of lock during the calibration |
| `make acquisition JOBS=6`, 252 words with each set | this change | no failed check with the tt, slow, fast and stress sets; calibrated within 239.4, 241.6, 238.6 and 240.8 us of the reset (median 227.5 to 227.8 us, the search about 200 us of it); every gain within 0.9% of the plant's |

The sweep's slowest words are the 17 near-integer words of the grid, which calibrate at the helper word and then return. The sequencer, the integral path and the LMS are unchanged, so the model, whose LMS starts at a fixed cycle and has no lock detector, is unchanged too. In the gate-level case of the flow bench the loop now locks one cycle later (cycle 153) and calibrates at the same cycle (4512).
