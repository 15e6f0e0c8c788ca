# Start state of the transistor loop

The whole transistor loop did not reach an operating point: gmin and source stepping both failed. Started with `uic` from a supply ramp instead, the oscillator died within 10 ns, because the bias block needs microseconds to start from a dead supply and the tail currents stayed near zero. With `uic` and `.ic` values for the bias nodes, the DTC's bias node still jumped above vdd at the first step. Under `uic` the PSP devices take no initial charge from `.ic`, so every gate capacitance to vdd starts empty and pulls its node to the supply.

Fix: the run keeps its operating point. model/lockrun.py first solves the operating point of the slow blocks alone (benches/lock_start.sp: bias, reference buffer, pump, RC, DTC and converter, which converges), and passes every node voltage of those blocks to the loop as `.ic`. Pinned there, the loop's operating point converges by source stepping in about two minutes. A 100 ps current pulse across the tank stands in for the device noise that starts a real oscillator, and the first divider cell gets a small imbalance for the same reason. The logic's bridges drive 0 while their inputs are unknown, so no switch sits half on at the start.
