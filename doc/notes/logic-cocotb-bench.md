# Logic: the cocotb bench around the plant

The logic bench closes `vestigespur_logic` around a behavioural plant of the analog side and checks what the loop does from reset. It runs in Icarus under cocotb. The plant (`model/plant.py`) takes its figures from the model's plan values, except in the cold starts from the reset gain, which take the slow corner's figures, and works on events, so the simulator wakes only at reference edges, feedback edges, the converter's sample and the comparator decisions. The 33 cases take about two and a half minutes on one core.

## Plant

The oscillator runs at a frequency set by the codes and by vp. Band 0 sits at 4.90 GHz with the fine code at 128 and vp at vref, and each case adds its own offset to place the target.

| quantity | value |
|---|---|
| band spacing | 25 MHz a coarse step, lower with a larger code |
| fine LSB | 0.4 MHz, lower with a larger code |
| Kvp | 100 MHz/V, higher with a higher vp |
| pump | 500 uA up and down into 7.5 kohm to vref and 0.67 pF |
| detector reset | 0.8 ns after the later edge |
| vp swing | clamped 0.5 V either side of vref |
| DTC | 1.33 ps a code, plus the model's INL bow of 1 ps |
| converter | 1 mV a code about vref, 0.3 mV rms of comparator noise (fixed seed) |

Between events the pump current is constant, so vp and its time integral have closed forms, and the oscillator phase follows from them. The divider counts 16 + p oscillator cycles from its last edge, and the feedback edge is that divider edge delayed by the DTC. The codes p and dtc_code are read 200 ps after each feedback edge, as the modulator registers them there, and fb falls at the same time. The logic's coarse, fine and hold are read 2 ns after each reference edge. The detector is held in reset while hold is high, so vp settles to vref.

The converter samples vp t_sample after the reference edge that ends the sample pulse (2.0 ns in the plan values, 2.305 ns in the slow corner's figures), and the comparator answers each DAC word 2 ns after the edge that set it. Its threshold for word w sits half an LSB above w, so vp at vref converts to 32.

The reference edges are placed at whole picoseconds, 6667, 6667 and 6666 ps apart, which keeps 150 MHz on average. The plant uses the exact edge times, and only the edges handed to the simulator are rounded to 1 ps.

The expected DTC gain is the straight-line fit of the plant's delay over the codes that the residue sweeps (0 to about 170). The INL bow tilts that fit by about 0.4%, and the LMS settles to it.

## Cases

Every case starts from a reset with a fresh plant. Each wait is bounded by a count of reference cycles: 45000 for a search, 20000 for a lock and 30000 for a calibration. Where a case skips the search, it writes control with search off, the coarse preset and the gain, and then strobes the word.

| case | what is checked |
|---|---|
| cold start at 29.000, 29.5 and 30.467, target above and below | lock after the search, the nearest band kept, mean fine code over 256 cycles inside 38 to 217 (at 29.000 also after the return from the helper word), no loss of lock |
| LMS at 29 + 2^-16, 2^-10, 2^-9, 2^-8, (1 - 2^-9), 3/8 and 1/2, from +20% and -20% | calibrated status, lock when the status first reads calibrated, the helper word used (over 4000 cycles) or not used, a held gain at the word, gain within 1% |
| calibration beyond the gain clamp | failed status with the gain at 16383, and a gain write that loads the preset and clears it |
| words out of range on each side | status 11 with the old word kept in both domains, still locked, and a good word clearing the flag and relocking |
| reference loss for 450 cycles | lol high and lock low, relock on return, lol kept until a control write, gain within 1% (the preset was 20% high) |
| reset mid-run | reset values of every output and the gain preset, then a search and lock |
| register write and word change across bands | preset and control writes leave lock and status alone, the strobe drops lock and freezes the LMS, relock in the new band with the same gain and no loss of lock |
| word change from 29.000 to 29.003 while locked | calibration at 29.000 from a gain 14% low, the strobe dropping lock, then calibrated status, lock and a gain within 1% at the new word, the fine code in its middle 70%, the new word in both domains and no loss of lock |
| relock at 29 + 2^-9 | calibration from 14% low, then a reference loss, the relock keeping the gain and repeating the helper calibration |
| cold start from the reset gain at 29.947, 29.964, 29.974 and 29.984 with the slow corner's figures, and at 29.118 and 29.882 with the slow stress set | calibrated status within 1 ms (150000 cycles) of the reset, lock in the centred band with no loss of lock, gain within 1% |

The search targets sit half a coarse step less one count (one count is the target over 4096) from a band centre. In the word change, the fine preset written just before (100) is in effect during the search, so the nearest band is worked out with it.

The cold starts from the reset gain place the word at fine code 128.318 of its nearest band, worked out with the set's own coarse step and fine LSB. The slow corner's figures are the model bench's characterisation at slow (tests/cases/model_params_slow.json), and the stress set (tests/cases/model_params_slow_stress.json) changes some of them by hand, as its note lists. `make acquisition` runs the same cold start at 252 words of the range with the tt, slow and fast sets and the stress set (tests/cocotb/acquisition_cases.py, started by `python3 tests/cocotb/bench.py sweep` in several simulator runs side by side) and prints the failed checks, the missed words and the slowest time from reset to calibrated (note 'Logic: lock never declared from the reset gain at the slow corner').

## Figures

`tests/logic_bench.sh` runs the Icarus reset test and then the cocotb cases. The simulator's output goes to `cocotb/run.log` in the run folder. Each case appends its number of checks and failed checks to `records.jsonl`, and the script then prints `failures = N` and a `missed:` line for each case with a failed check. A case that ends without its record, a missing or unreadable `results.xml`, or a number of cases other than 33 makes the script exit non-zero and print no figure.

```
SIGNOFF_DIR=build/work/cocotb bash tests/logic_bench.sh
signoff sim signoff/vestigespur.toml logic --corner tt -j 1 --out build/work/cocotb/tt
```

Of the planted bugs in tests/faults, the LMS sign flip, the reversed search direction, the narrow lock window, the range check that rejects 29.000 and the LMS pairing offset each raised the count above the 11 failures that the bench printed at the time. The acquisition gear at 1x and the missing dither do not, because the loop still locks inside the wait bounds and the checks do not judge noise. The integral bench covers both.

Those 11 failures were all the fault of the note 'Logic: the return from a helper word reads calibrated before the loop relocks', since fixed. The bench now prints `failures = 0`.

## A race in the word-change case

With the integral gain halved to 2^-7, the case 'register write and word change across bands while locked' failed its check that the relock keeps the calibrated gain (gain 168.86 against the one frozen at the strobe). The check read the gain when the lock output was first seen, and waits poll every eight cycles. At 29.3 the LMS runs again from the first cycle in which the detector is locked, and the lock output follows that by about eight cycles (2677.367 us against 2677.421 us in the passing run), so the LMS could already have taken a step. The case now compares the gain in the cycle in which the LMS is re-enabled, which is what the relock must keep, and it passes (`SIGNOFF_DIR=build/work/logicfix4 bash tests/logic_bench.sh`, failures = 0).

## Word change from an integer word

At 29.000 the DTC code stays at zero, so the LMS sees nothing, and a move to 29.003 (0.45 MHz) fits inside the fine bank. The case checks that the gain after such a change is a calibrated one. In the bench run of `python3 tests/cocotb/bench.py run` on the working tree that added it, the sequencer calibrated at the helper word again for 5274 cycles after the strobe, and the gain ended 0.41% below the plant's at 29.003.
