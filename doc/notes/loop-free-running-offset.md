# Transistor loop settling to a static error

A 200 ns run of the whole transistor loop at tt, started 111 ps late from coarse 14 and fine 138, went through zero after 19 cycles and on to -58 ps, heading for about -100 ps. The fine preset came from the vco bench, which runs with another time step and without the loop's loads. With the 4 ps trapezoidal step the tank in the loop deck runs about 1e-3 away from the vco bench's figure, and that offset, divided by the proportional path's per-cycle gain, is a static error near 100 ps. Only the integral path takes such an offset up, and its slow pole is near 0.9 us. The 111 ps start also saturated the converter's window and armed the fast gear.

## Fix

model/lockrun.py runs pre-runs of the same deck with the same step and the detector held, and presets the integral accumulator's integer part and fraction from them (the integral path's `FRACTION` preset). The logic is built for each run with its own presets. Four things had to be found on the way, each from a run at tt (`make lock`, schematic).

1. Two pre-runs at fine codes 8 apart give the tank frequency at each, and the fine code that puts the tank on the word is interpolated between them (0.42 MHz a code at tt with the first-cut oscillator).
2. The tank and its tail settle with a time constant near 15 ns after start-up. In reset the tank went from 4.4598 GHz at 20 ns to 4.4587 GHz after 60 ns, so a frequency taken over 22 to 45 ns was 0.6 MHz high. Reset is now held 30 ns and the frequency is taken over the last 25 ns before the detector's release.
3. The first run with these presets started 43 ps late instead of 30, held there for six cycles and then ran linearly through zero to -40 ps. The integral path's gear multiplied the first four steps by 16 whatever the converter read, so it ramped the tank across the word. The gear now judges a real average from the first conversion, since that conversion fills the whole history, and takes the raised gain only while the average sits at an end of the window.
4. The next run started at -244 ps. The feedback edge had been interpolated between the two pre-runs, but the divider's first cycles after the tank starts differ by whole oscillator periods from one code to the other (the second feedback edge fell at 9.47 ns at fine 144 and at 10.14 ns at fine 152). A third pre-run at the preset itself now gives the feedback edge, and since its dither runs over the measured stretch, its frequency also corrects the fraction within the same whole code.

With these, the run from a 43 ps start settled to within 3 ps in about 40 cycles with no slip (0.33 us, 9.6 ps rms over the last 32 cycles, which still held the tail of the settling). The loop's time constant there was about 15 reference cycles, so the run now lasts 0.45 us and the 32 measured cycles begin about 25 cycles after the release.

## The loop with the repaired blocks

With the oscillator's amplitude loop, the converter's input pole, the bias block's output filter and the sequencer merged, the same bench at tt (sign-off of commit 017623a) slipped no cycle, but the error ran from +40 ps after the release linearly to -340 ps at 0.45 us, about 7 ps a cycle. The mean of vp fell from 0.60 V to 0.46 V over the run, and the fine code stayed at 120.

The integral path was not held. It moves the fine code by at most half an LSB a conversion at the normal gain, with conversions 8 or 9 cycles apart, so it could take up only about 2 LSB of the 12 that the offset needed within the run. The proportional path did act too: with the detector held and vp forced to 0.46 V, the tank ran 13.4 MHz below its frequency at 0.60 V (96 MHz/V).

The offset came from the tank itself. With the detector held for the whole 0.45 us (plain ngspice, the lock deck with the detector's hold tied high), the tank rose from 4.4554 to 4.4721 GHz, and the gate of the tail's filtered source (pf) rose from 0.360 to 0.405 V with it, while its diode side (pb) sat near 0.454 V. The start state had forced ib_vco to the voltage of the stand-in diode of the start bench (0.648 V against the oscillator's own 0.561 V), so the operating point put pb, and through it pf, 0.1 V low. After t = 0, pb settled at once but pf followed through the 200 kohm and 2.4 pF filter, a 0.48 us pole, and the amplitude loop could not hold the frequency while the tail source moved.

## Fix

The start state now takes no .ic from the bias outputs that end in stand-in diodes in the start bench (ib_vco, ib_div2, ib_mmd and the lane biases). Each block's own input device sets them within picoseconds, and the bias block's internal nodes do not depend on them. With that, pf sits at pb from the start and the tank held 4.4914 GHz within 0.1 MHz from 60 to 140 ns in the same held run at the old presets (fine 120).

The lock bench at tt (`signoff sim signoff/vestigespur.toml lock --corner tt`, schematic) then chose coarse 21 and fine 206.9 from the pre-runs, and the third pre-run put the tank 0.33 MHz above the word. The error went from 40.8 ps after the release through zero after 27 cycles to about -8 ps, with no slip, 2.70 ps rms about a mean of -5.5 ps over the last 32 cycles and 16.2 mW from the supply. The bench took 43.4 minutes, 32.7 CPU minutes and 113,747 time points for the 0.45 us run.

The last stretch still drifts by about 0.1 ps a cycle. The fraction correction of the third pre-run wanted 0.78 LSB more, but it is clamped within the whole code, so 0.68 LSB (0.28 MHz) of offset is left for the integral path.
