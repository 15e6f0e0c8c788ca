# mmd_cml: no headroom for a tail device

The first cut of the CML cell used a classic latch: an NMOS tail mirrored from ibias, a clock pair, and the data and cross-coupled pairs on top, with the clock AC-coupled to 0.55 vdd and later 0.67 vdd. In a scratch transient at tt with a 5.5 GHz, 300 mV input, the latch outputs stayed within 15 mV of each other and the CMOS output followed the input rate. The operating point showed why: with the data gates near vdd, the data pair sources sit near 0.45 V, which left the tail with 0.1 to 0.17 V and put it in triode at a fraction of its current.

We removed the tail devices. The clock pairs now sit on vss and carry the latch current themselves, and their gates are biased through 20 kohm from the ibias diode, which is a 1 um device matched in density to the 3 um clock devices. The rest current is then 150 uA per clock device, rising towards 350 uA at the clock peaks.
