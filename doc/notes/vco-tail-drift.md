# VCO: tail current drifting after start-up

With a tail mirror of 160 um by 0.5 um, the supply current rose from 3.82 to 3.91 mA over the first 17 ns of a run, and the frequency of the top codes fell with it.

The tail drain carries a large ripple at twice the oscillation frequency. Through the tail's Cgd it moved the mirror gate, which carries about 1 pF of gate and only the 50 uA diode to restore it. An RC filter between the diode and the tail gate (10 kohm and 1 pF) made the drift smaller but slower still.

The mirror now uses 1 um by 0.25 um units (80 in the tail). The gate node has about a quarter of the capacitance, and the amplitude and current settle within 3 ns of the kick.

Shown by 20 ns transients at coarse 4 and 15, reading the frequency, the peak swing, the tail and mirror gate averages and the supply current in windows from 1.8 to 17 ns.

The tail has since been rebuilt around the amplitude loop. It is 120 units of 2 um by 0.5 um, and the loop sets vt, so a slow drift of the gate no longer moves the amplitude (VCO note on the amplitude loop settling).
