# VCO: coarse bank plates biased by PMOS

The first coarse bank held the plates of an off unit at vdd through a long PMOS (0.15 um by 6 um) switched by the code. The frequency of a given code kept moving for over 10 ns after start-up.

An off plate follows about 90% of its tank side, so it swings roughly 0.8 V above vdd at the top of the band. The PMOS drain is a p+ diffusion in a well at vdd, so every peak forward-biased it, and the plate's average walked down from 1.17 to 1.08 V over 12 ns. The 6 um gate also hung about 10 fF on each plate through the channel, which raised the off capacitance by half.

The plates are now biased through rppd resistors to an inverted copy of the bit, which has no junction at the plate. Before the resistors we tried an NMOS clamp (source on the plate, gate on the inverted bit). It pumps the plate up until its lowest point just reaches vdd minus a threshold, but it gets there logarithmically, and the frequency still drifted 6 MHz over 8 ns.

Shown by 20 ns transients at coarse 4, 5 and 31, reading the frequency and the plate average in windows from 1.8 to 17 ns.
