# Extracted quadgen: run time and merged fingers

Magic extracts every finger of a multi-finger device as a device of its own, so the extracted quadgen holds 781 transistors against the schematic's 431 instances (the lane buffer's split instances already have two fingers each). The old quad deck (quadrature at two swings and the frequency steps, 63 ns) took about 15.5 CPU minutes at tt on the extracted netlist, against 5 to 7 for the schematic on the same loaded machine. At that rate the lock bench, whose 60-minute time-out is fixed, would not finish.

The lock and cycles runs have no mismatch, so model/lockrun.py now merges the parallel fingers of the extracted netlist before it simulates: fingers with the same gate, bulk, drain and source nets (either way round) and the same width and length become one device with m set to their number and the mean of their diffusion areas and perimeters. Only fingers that carry their own diffusion figures are merged, so schematic instances are left to the model. The 781 transistors become 97.

We first merged them into one device of ng fingers. The kit's model then takes the fingers as sharing their diffusion and gave about 17% less gate capacitance (4.65 fF against 3.86 fF for four 1.3 um PMOS fingers at 1 GHz), and the quad deck moved by 0.06 degrees, 0.6 mA and one frequency step. With m the figures of the old quad deck at tt were the same to five digits (error 2.7453 degrees, duty error 1.9052%, 10.963 mA, 6 GHz, on the first drawn channel) in 1.56 CPU minutes instead of about 15.5. tests/test_netmerge.py checks the current and the gate charge of merged against split fingers on the kit's model.

The quad bench keeps the whole extracted netlist, because its 12 mismatch samples need a draw for every finger. To save those runs, the frequency steps moved to their own deck (quad_fmax), which runs once per corner.

## The loop deck

In a 30 ns pre-run deck at tt, run side by side on a loaded machine, the loop with the extracted and merged quadgen took 27.5 ms a time point and the loop with the schematic quadgen 35.5 ms, so the drawn block does not slow the lock and cycles runs. Device evaluation is about 85% of either. The clean-clone `.ci/run` of commit 710c27c ran its lock pre-runs at 35 ms a time point (20,281 points in 717 s each), against 19 ms for the whole lock run in the sign-off of commit 277e94f, so that machine was about 1.8 times slower per point. At that rate the 0.45 us run alone takes about 66 minutes, so the lock bench's 60 minutes hold only where ngspice runs at the speed of the earlier sign-offs.
