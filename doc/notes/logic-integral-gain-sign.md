# Integral path gain and sign

The first closed loop on behavioural blocks (benches/lock_behav.sp) held a static phase error near 1 ns for the whole 0.8 us, and the fine code did not move. Two faults were behind it.

The gain was 2^-16 fine LSB per code LSB and conversion. The zero at 160 kHz needs the integral rate to be 1/12.5 of the crossover, and with 0.55 code LSB per ps, a 0.4 MHz fine LSB and a conversion every 8.5 reference cycles that is 2^-6. The earlier figure came from mixing seconds and picoseconds in that ratio.

The step was added. A high code means a late feedback edge, so a slow oscillator, and a larger fine code adds capacitance, so the step must be subtracted. With the gain raised alone, the error grew.

Fix: the step is the deviation shifted up by 10 (14 in the acquisition gear) and subtracted. tests/integral/integral_tb.sv checks the direction and the size of the step, so a factor of 2 either way fails it.
