# ADC: comparator offset spread above target

The target is an offset within 8 mV under mismatch. Thirty mismatch samples of the StrongARM with its output inverters and latch gave a standard deviation of 3.6 mV, and one sample of the thirty reached -10.2 mV.

The input pair (16u/0.4u) accounts for about 2.2 mV by itself. The rest comes from the latch devices (2u/0.13u NMOS and PMOS), whose mismatch is referred to the input with little gain because the tail was made small (3u) to slow the kick down.

This is not fixed yet. Longer latch devices (0.26u) and a wider input pair would bring the spread toward 2.5 mV, at the cost of a larger kick, which then needs the held capacitors to grow with it. The loop only needs the offset to stay inside the window, because the logic works with code differences.

Shown by 30 runs of the comparator with a 0.5 mV per cycle input ramp, plain ngspice with mos_tt_mismatch, `.option seed` 1 to 30.
