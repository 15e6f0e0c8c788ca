# VCO: coarse steps alternating between 24 and 49 MHz

With the plate resistors scaled as 1/weight (80 kohm for bit 0 down to 5 kohm for bit 4), every bit settled in the same 1.7 ns, but the coarse steps alternated. The step that sets bit 0 was 24 MHz, the one that sets bit 2 was 49 MHz, and fine_span_steps fell to 2.34 at tt.

The 80 kohm resistor is 154 um of rppd and adds about 7.4 fF of distributed capacitance to the bit 0 plate at 4.5 GHz, against 2 fF of switch junction. Bit 4's short resistor adds only 0.5 fF for 16 units. The small bits therefore had a much larger off capacitance for their size, and the bank was no longer binary.

Every unit now has its own 40 kohm resistor (77 um, instantiated with the bit's multiplier), so each bit is an exact multiple of the unit. The steps now fall smoothly from 35 MHz at the top of the band to 21 MHz at the bottom, and fine_span_steps is 3.95 at tt. The price is a lower off-state Q, because 31 resistors load the tank with every unit off, and a larger plate capacitance, which took the fixed trim cap out of the tank and the coil down from 2.9 to 2.84 nH.

Shown by the vco bench at tt (per-code table in the log).
