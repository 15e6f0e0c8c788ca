# VCO: slow settling of the amplitude loop at the slow corner

With the detector mirror driving the tail gate through a 20 kohm RF, the frequency at the slow corner was still moving by 4.5 MHz between 9 and 15 ns after the kick, and at the fast corner the swing rang with a period of about 8 ns.

The detector works near its subthreshold edge, where its gain is proportional to the small current it carries. At equilibrium that current only has to cancel the drop across RF, so the loop gain at the slow corner was close to 1 and the settling followed the RF time constant. At the fast corner the large MN1 and MN2 gave the mirror node a pole near 180 MHz, which cost phase margin.

We reduced RF to 2.5 kohm, made MN1 and MN2 small (1 um by 0.25 um units), and added MPU, a 12.5 uA source into vt that the detector must cancel. The fast corner now settles within 0.1 MHz by 8 ns, and the slow corner moves by less than 1 MHz between 9 and 15 ns. The bench's first window opens at 9 ns for this reason. MPU also raises the full tail at start-up, which is why it was kept small (see the start-up overshoot in the VCO design note).

Shown by 18 ns transients at coarse 0 and 31 at the slow and fast corners with the fine code held, reading the frequency in 2.5 ns windows stepped by 1 ns (plain ngspice, build/work/vco).
