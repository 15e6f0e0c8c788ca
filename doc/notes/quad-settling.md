# Quadrature error on a matched circuit from slow settling

With no mismatch, the first working bench printed error_deg = 1.79 at typical, where a symmetric circuit should give almost zero. Measured over a later window (6 to 10 ns) the same circuit gave 0.11 degrees, so the bench was measuring a start-up transient.

Two things settled slowly. An initial condition on the master outputs (.ic 1.1 V and 0.9 V) left every lane coupling capacitor charged to a different offset. The clock bias resistors (20 kohm with 294 fF of coupling) also let the clock nodes carry a differential offset from the first half cycle for about 6 ns, and a clock offset shows up directly as I/Q skew.

We replaced the initial condition with a 50 uA pulse of 30 ps across the master outputs, cut the clock bias resistors to 2.6 kohm, and start measuring at 4 ns. The matched circuit now gives 0.01 to 0.05 degrees at all three corners.

The failure showed in plain ngspice runs of the quad bench at typical in the scratch area, comparing the 2 to 6 ns and 6 to 10 ns windows.
