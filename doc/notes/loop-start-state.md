# Start state of the transistor loop

The whole transistor loop did not reach an operating point: gmin and source stepping both failed, and a bare transient start sat for ten minutes in its initial solution. Started with `uic` from a supply ramp instead, the oscillator died within 10 ns, because the bias block needs microseconds to start from a dead supply and the tail currents stayed near zero.

Fix: the lock bench skips the operating point (`uic`) and starts the bias block at its own operating point, taken from a DC run of the bias alone at tt, with vp at vdd/2. A 100 ps current pulse across the tank stands in for the device noise that starts a real oscillator, and the first divider cell gets a small imbalance for the same reason. The logic's bridges drive 0 while their inputs are unknown, so no switch sits half on at the start.
