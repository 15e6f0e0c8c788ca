# mmd bench: no operating point

The divider deck failed to find an operating point at tt with p = 14 (gmin and source stepping failed, then the transient operating point), while the same netlist with p = 13 converged. The CML latches are bistable with a symmetric solution and the TSPC and latch nodes are dynamic, so the DC problem is ill-posed.

The bench now ramps both supplies from zero in 0.5 ns and starts the transient with uic, with an initial imbalance on the first-cell slave so that it leaves the symmetric state. That also saves the 4 to 5 s the operating point took when it did converge.
