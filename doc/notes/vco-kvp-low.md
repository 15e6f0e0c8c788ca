# VCO: Kvp a quarter of the target

A varactor pair of 2 um by 0.5 um gave a Kvp of 24 MHz/V at vp = 0.6 V, where a small-signal estimate from the C-V curve had promised about 100 MHz/V.

Each tank side swings about 0.7 V around vdd, so the gate-to-channel voltage sweeps across most of the C-V step in every cycle. The oscillator sees the cycle average of the capacitance, which moves far less with vp than the small-signal slope at the bias point.

The varactor was sized from the transient instead, and is now 6.5 um by 0.5 um (8 fingers) a side. The vco bench gives 106 MHz/V at tt.

Shown by three transients at coarse 15, fine 128, with vp at 0.5, 0.6 and 0.7 V.

The amplitude loop holds the swing near 0.5 V a side, so each cycle averages over less of the C-V curve, and the 6.5 um pair then gave about 146 MHz/V. The pair is now 3.3 um wide.
