# Transistor loop settling to a static error

A 200 ns run of the whole transistor loop at tt, started 111 ps late from coarse 14 and fine 138, went through zero after 19 cycles and on to -58 ps, heading for about -100 ps. The fine preset came from the vco bench, which runs with another time step and without the loop's loads. With the 4 ps trapezoidal step the tank in the loop deck runs about 1e-3 away from the vco bench's figure, and that offset, divided by the proportional path's per-cycle gain, is a static error near 100 ps. Only the integral path takes such an offset up, and its slow pole is near 0.9 us. The 111 ps start also saturated the converter's window and armed the fast gear.

Fix: model/lockrun.py runs two short pre-runs of the same deck with the same step, detector held, at fine codes 8 apart. It measures the tank frequency in each over the second half of the held stretch, interpolates the fine code that puts the tank on the word, and presets the integral accumulator's integer part and fraction to it. The logic is built for each run with its presets (`FINE` and the new `FRACTION` of the integral path). The feedback edge before the detector's release is interpolated the same way, and the reference is placed so that the first comparison sees the feedback edge 30 ps late, inside the converter's 64 mV window. When the interpolated code falls outside 16 to 239, the script moves the coarse code and repeats the pre-runs, up to three times.

At tt the pre-run at fine 138 gave 4.459272 GHz against the 4.455 GHz of the word, 0.4221 MHz a fine code, so the preset is 148.12 (`make lock`, schematic).
