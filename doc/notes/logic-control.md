# Logic: sequencer, lock detection and registers

The loop logic starts the PLL, watches it and takes its settings from a small register block. Everything except the modulator, the DTC scaling, the edge counter and the reference watchdog runs on ref. The sequencer (`sequencer`) decides when the detector is held, which coarse band is used, when the integral path is loaded and re-armed, and when the LMS may update the DTC gain. Lock detection (`lock_detect`) looks only at the converter codes, the undithered fine code and the watchdog.

## Start-up

After reset the detector is held for four reference cycles past the reference-domain reset release, as in the first loop. With band search enabled (the IP's default) the hold stays on, so vp sits at vref, and the modulator runs at the full word. Each trial sets a coarse code, waits 128 cycles and counts feedback edges over a window of 4096 reference cycles. The count then equals 4096 at the target, and one count is about 1.1 MHz at the oscillator. A count above 4096 means the oscillator is fast, and because a larger coarse code adds capacitance the trial bit is kept. Five trials give the binary search. The kept band and its upper neighbour are then counted once more, and the nearer of the two is kept. A whole search takes seven windows, about 200 us.

The loop is then closed. The integral accumulator is loaded with the fine and fraction presets, and the fast integral gear is re-armed. The LMS stays off until lock is declared. In normal operation the LMS then runs for as long as the loop stays locked, and the status reads calibrated after 512 conversions.

Where the word's fraction lies within 2^-6 of an integer, the loop is closed at a helper word 2^-4 toward the middle of the word range (29 + 2^-9 becomes 29.0645, and 30 + 2^-9 becomes 29.9395). The LMS calibrates there for 512 conversions in lock. The word then returns, the detector is re-armed so that the 0.21% frequency step is not taken as a loss of lock, and the gain is held from then on.

The d_cosim wrapper (`cosim_top`) and the LMS testbench set the control preset to calibration only. They close the loop straight from the preset codes with no search and no relock.

## Lock and loss-of-lock

Lock is judged on the running average of four conversions, the same average that drives the integral path. An average counts as inside when it lies within 16 codes of mid-scale (16 to 48), about 29 ps at 0.55 codes a picosecond. Lock is declared after 16 averages in a row inside. The average is used instead of each code because the LMS runs only in lock, and until it has calibrated the DTC gain each code carries its own cycle's residue error. From the reset gain at the slow corner that error spreads the codes over about 40 codes at words a little under 30, so a run of 16 codes inside the window may never come (note 'Logic: lock never declared from the reset gain at the slow corner').

Lock is lost after 8 averages in a row more than 24 codes from mid-scale (outside 8 to 56), when the undithered fine code comes within 4 LSB of either end (below 4 or above 251), or when the watchdog reports no reference. The loss window is wider than the lock window because at words whose fraction is near 2/17 or 15/17 the conversions 8 and 9 cycles apart see almost the same residue, so the average follows each code and can stay between 16 and 24 codes out for several conversions while the LMS converges. A loop that slips cycles sits at the converter's ends. A loss raises the sticky loss-of-lock flag and, with relock enabled, restarts the sequence with a search. Changes that the sequencer makes itself (a word strobe, the return from a helper word) disarm the detector and raise no flag.

The watchdog runs on fb, since the oscillator keeps running when the reference stops. It watches ref divided by 16, because a toggle at the full rate would alias against a feedback clock of the same frequency, and reports a lost reference after 64 feedback cycles with no change. The lock and lol outputs take that report directly, because the reference domain stops with its clock.

## Registers

Writes are sampled on ref (reg_we, reg_addr[3:0], reg_wdata[15:0]) and take effect one cycle later. There is no read port.

| address | name | bits | reset | effect of a write |
|---|---|---|---|---|
| 0 | control | [0] relock, [1] search, [2] calibrate | all set | new enables, and the loss-of-lock flag is cleared |
| 1 | word strobe | none | | fcw[20:0] is loaded whole and range-checked |
| 2 | gain | [13:0], 6 fraction bits | GAIN | loaded into the LMS, and a failure is cleared |
| 3 | coarse preset | [4:0] | COARSE | used when search is off |
| 4 | fine preset | [7:0] | FINE | loaded into the integral path at each close |
| 5 | fraction preset | [15:0] | FRACTION | loaded with the fine preset |

The word is also loaded once right after reset. A word outside 1900544 to 1996685 (29.000 to 30.467) is flagged and the old word is kept. A good word restarts the sequence and freezes the LMS at once. The word reaches the modulator from the falling edge of ref and is retimed there on fb, as the DTC gain is.

The LMS accumulator holds the calibrated gain itself, so a relock or a word change keeps the calibration. Only a reset or a write to the gain register loads a preset. The calibration fails when clamped updates outnumber free ones by 64, counted up and down, because noise lets a gain beyond the clamp step back inside now and then. The failure is sticky until the gain is written.

| cal_status[1:0] | meaning |
|---|---|
| 00 | busy (reset, search, acquisition, calibration, or a relock) |
| 01 | calibrated, or locked with calibration off |
| 10 | calibration failed |
| 11 | word out of range |

The status shows the highest of word out of range, failed, calibrated and busy.

## Benches

Each bench is a self-checking Icarus testbench under tests/logic, run by tests/test_logic_units.py. The sequencer bench runs the whole logic around a behavioural loop: an oscillator with 35 to 21 MHz coarse steps and a 0.41 MHz fine LSB, a divider and DTC driven by p and dtc_code, the proportional path at 0.55 mV/ps with vp held through the detector hold, and a converter with 0.4 code rms of noise. The band-search targets are placed half a coarse step less one count (1.1 MHz) from a band centre, on each side.

| bench | cases | result |
|---|---|---|
| regs_tb | reset load, both range ends and one past each, bit 20, helper word on the falling edge, near-integer limits, presets | 21 of 21 checks pass |
| lock_detect_tb | lock window ends, 15 and 16 averages, an average just outside each end, loss window ends, 7 and 8 averages beyond it on each side, fine ends 3, 4, 251 and 252, disarm, reference stopped for 2 us | 21 of 21 checks pass |
| sequencer_tb | search at 29.000, 29.5 and 30.467 from both sides, calibration from 5% off, word out of range on each side, word change across bands, helper word at 29 + 2^-9, relock after a lost reference, gain beyond the clamp | 34 of 34 checks pass |

The kept band was the nearest one in all six search cases, with the mean fine code between 70 and 160 (the middle 70% is 38 to 217). At 29.000 the fine code is read while the loop sits at the helper word, 9.4 MHz away. The gain settled within 0.4% of the true gain from 5% off, and within 0.1% at the helper word from 9% off.
