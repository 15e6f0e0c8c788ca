# Sequencer bench: feedback edges rounded to the picosecond

After the integral gain went to 2^-7, the Icarus sequencer bench (tests/logic/sequencer_tb.sv) missed its check "calibrated gain within 1%" at 30.467. After a 5% step of the true DTC gain the status read calibrated with the gain at 154.28 against 160.

A trace of the gain every 100 reference cycles, in a scratch copy of the bench, showed that the gain had reached 160.4 after about 150 conversions and then wandered between 154 and 161 over the next 350. It was not settling slowly. It was being pushed around by noise that the real loop does not have.

The bench ran at `timescale 1ns / 1ps`, so every feedback edge that its behavioural divider and DTC placed was rounded to the picosecond. A 1% gain error moves the feedback edge by at most about 2 ps over the residue's range, so the rounding error was as large as the signal that the LMS correlates, and it is itself a function of the residue. With the bench at `timescale 1ns / 1fs` and nothing else changed, the same trace stayed between 158.6 and 161.0 after the first 150 conversions, the status read calibrated at 160.97 against 160, and all 34 checks pass (`python3 -m pytest -q tests/test_logic_units.py`).

The gain change itself played no part. It only moved which conversions the rounding hit.
