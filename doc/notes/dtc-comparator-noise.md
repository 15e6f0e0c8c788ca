# DTC: comparator noise above the jitter target

**What failed.** The first comparator (PMOS pair of 20 um on 150 uA, output stage at w = 1 um and l = 0.13 um) had 0.51 mV rms of input noise. At the full-code ramp slope of about 1 mV/ps that is about 0.5 ps, against a target of 0.2 ps.

**Cause.** The input stage has diode loads and a gain of only about 3, so the flicker noise of the small output-stage devices and of the trip-level copy comes through almost undivided.

**Tried.**

| change | input noise | worst INL of 5 codes |
|---|---|---|
| first cut | 0.51 mV | 0.5 ps (full sweep) |
| output stage at l = 0.4 um | 0.20 mV | 1.3 ps, and delay0 up by 150 ps |
| cross-coupled NMOS on the input loads for gain | 0.21 mV | 1.7 ps |
| kept: pair 40 um on 300 uA, output stage at l = 0.2 um, trip copy doubled, 3.7 pF on trip, trip level 0.5 V | 0.265 mV | 0.7 ps |

The slower comparators trade noise for a delay that depends on the ramp slope, and that shows up as INL because the slope changes with the code.

**Status.** Open. The kept comparator alone gives about 0.28 ps rms at full code, and with the ramp source and the reset added the estimate is 0.36 ps (see dtc-design.md).

**Runs.** ngspice .noise from 10 kHz to 100 GHz on a scratch copy of the DTC with the ramp node held at the comparator's balance point, tt, 27 C, 1.2 V. The bias path (XMB1 to XMB3, XRB) is left out because it moves the ramp current and the trip level together.
