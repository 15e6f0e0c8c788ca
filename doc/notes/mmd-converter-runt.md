# mmd_cml: slow CML-to-CMOS converter

The first converter coupled the slave output through a cap into an inverter held at its trip point by a 30 kohm feedback resistor. In the full divider at tt and 4.46 GHz, the divider counted 23 instead of 29. The converter took 0.8 input periods to respond, picked up the clock ripple on the CML common mode, and turned the one-period high pulse after a swallow into a runt that reached 0.82 V, so the second cell missed an edge.

We replaced it with a differential pair on the slave outputs with a PMOS mirror load and a 200 uA tail, followed by plain inverters. The mirror output swings from 0.1 V to vdd and the pair rejects the common-mode ripple. We first skewed the inverter after the mirror to trip near 0.8 V, expecting a mirror low level near 0.5 V. That cut the high time of ck1 to half an input period, and the bench chirp at tt lost count at 5.7 GHz because the second cell missed edges. With a plain inverter, ck1 is high for one input period and the chain divides correctly at 6.2 GHz.
