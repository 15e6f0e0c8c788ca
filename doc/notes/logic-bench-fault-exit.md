# Logic bench: the planted missing reset not caught after the cocotb cases were added

In the clean-clone sign-off of commit 791ea5b the fault lms_accumulator_no_reset was not seen as caught: "no item of spec:logic_reset went from pass to fail". With the LMS accumulator left without its reset, the Icarus reset test still printed reset_unknowns = 22, but the cocotb cases that follow it in tests/logic_bench.sh left no records, and the script then exited with an error. A bench that exits with an error gives no value for any of its rows, so logic_reset was not judged at all.

## Fix

The script now exits normally when the cocotb run cannot finish or leaves no tally, says so on stderr and prints no failures figure. The logic_bench row then fails for want of its value, and the reset figures are judged as before. With the patch applied to a copy, `signoff sim signoff/vestigespur.toml logic --corner tt` reads logic_reset 22 (missed) and logic_bench not measured; without it, both read 0. The test of the script (tests/test_plant_bench.py) now checks that no failures figure is printed and that the reset figures are.
