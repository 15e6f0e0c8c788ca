# DTC: the ramp source kick bends the transfer

**What failed.** To cut flicker noise we lengthened the ramp source and its mirror partners to l = 1 um (the source became 100 um wide). At typical the range fell from about 340 ps to 256 ps and the step grew from 0.86 ps near code 0 to 1.09 ps near code 255, an INL of several picoseconds.

**Cause.** The ramp source sits at zero current with its drain at vdd while the DTC is idle. When the ramp starts, the device drops into saturation and its gate charge changes, which kicks pbias. The kick recovers through XRB in a few nanoseconds, so the ramp current decays during the ramp and short ramps (low codes) get more of the extra current than long ones.

**Fix.** The mirror went back to l = 0.5 um, which halves the gate area, and the pbias cap was raised from 0.6 pF to 2.4 pF (XCB, 40 um square). With the final comparator the worst deviation at codes 0, 64, 128, 192 and 255 went from 1.6 ps to 0.7 ps.

**Runs.** Plain ngspice in a scratch folder at tt, 27 C, 1.2 V, those five codes, ideal 50 uA bias.
