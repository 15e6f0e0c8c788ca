# div2 stuck at the slow corner with tail current sources

The first divider had an NMOS current source under each clock pair, with the clock common mode lifted 0.2 V above the tail gate by a resistor in the ibias path. At the slow corner (1.14 V, 125 C) the divider did not toggle at 4.46 GHz. Its outputs sat at 0.88 to 0.92 V with only clock ripple on them.

The stack did not fit. With the outputs near 0.9 V, the sense pair sources sat at 0.27 V and the tail node at 0.17 V, so the clock devices had 0.1 V across them and barely steered the current. Their weak NMOS (about 60 uA/um at 0.25 V overdrive) needs wide devices and a lot of gate drive.

We removed the current sources and tied the clock sources to ground, with the ibias diode as a scaled replica of one clock device. The divider then toggled at slow and typical. A later change put an 80 ohm resistor under each clock pair (see quad-mismatch.md), which costs 0.12 V and still divides to at least 7 GHz at slow.

The failure showed in a plain ngspice run of the quad bench at the slow corner (mos_ss, res_wcs, cap_wcs, 1.14 V, 125 C) in the scratch area.
