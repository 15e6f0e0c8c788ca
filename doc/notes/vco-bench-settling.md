# VCO bench: vp pulled off by the start-up and a long run time

The first bench fed vp through 7.5 kohm and 0.6 pF, like the proportional path. At start-up the varactor pair drew charge from vp and pulled it 23 mV high, which then decayed with the 4.5 ns time constant. The measured frequency was 3.5 MHz off at the start of the window. vp is now held through 50 ohm with the same capacitor, and vp stays within 1 mV.

With div2 and mmd_cml attached as loads, one 5.2 ns run took 8.5 s, so the 98 runs of the first bench would have taken about 14 minutes a corner. Most of the time goes into the two loads (mmd_cml alone takes about 40%). The bench now starts each coarse code once and steps the fine code from 0 to 128 to 255 inside the run, measuring eight periods 0.4 ns after each step. In a test with the fine code held, the second and third windows agreed within 0.1 MHz, and a first window opening at 2.0 ns read at most 1.2 MHz high (at the top code). A corner now takes about 7.5 minutes.

Shown by the vco bench in plain ngspice at tt with a shortened code list.

With the amplitude loop the first window moved to 9 ns, because the loop needs about 8 ns to bring the frequency within 1 MHz of settled after a start from the full tail (VCO note on the amplitude loop settling). The kick is now 0.4 pC. Runs are 17.3 ns long, and a corner takes about 8.5 minutes.

At the fast corner the Kvp run once stopped with "Timestep too small" at 14.43 ns. The run ended at 14.4 ns, exactly where the vp and fine sources have a breakpoint, and ngspice reduced the step to zero there. The run now ends at 14.5 ns, and the windows are unchanged. Shown by `signoff sim signoff/vestigespur.toml vco --corner fast -j 1 --out build/work/vco/fast`.
