# Logic: the return from a helper word reads calibrated before the loop relocks

At a near-integer word the sequencer calibrates at the helper word, then returns to the word itself and re-arms the detector, so that the 0.21% frequency step is not taken as a loss of lock. In the cocotb logic bench every case that calibrates at a helper word finds the status at calibrated (01) while lock is low. The loop is still acquiring the word at that point and only locks about 1500 reference cycles (10 us) later. The command was:

```
SIGNOFF_DIR=build/work/cocotb bash tests/logic_bench.sh
```

It reports 11 failed checks in 11 cases: the ten LMS cases at 29 + 2^-16, 2^-10, 2^-9, 2^-8 and 29 + (1 - 2^-9), each from plus and minus 20%, and the relock case at 29 + 2^-9.

The cause is the first cycle of RETURN in `sequencer`. That cycle has timer at 0, so detector_arm is low, but the detector's locked flag only clears on the following edge. RETURN sees the stale locked from CALIBRATE, moves to RUN at once and sets calibrated. The detector then starts counting from zero in RUN, and lock comes back on its own once 16 codes fall inside the window. The short wait that RETURN was meant to hold is skipped.

Two things follow. The status reads calibrated and the sequencer sits in RUN for about 10 us while lock is low. A reference loss inside that window raises lol only while the watchdog sees it, because the detector is not locked and so never pulses lost. The sticky flag stays clear and no relock or repeated helper calibration follows. The gain itself is not harmed, since it is already held.

## Fix

RETURN now leaves for RUN only on `locked && timer != 0`, from the first cycle in which the detector has been re-armed. With that change the same command prints `failures = 0`.
