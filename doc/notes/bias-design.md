# Bias block

The bias block makes one voltage, vbg, and turns it into currents of vbg over an rppd resistor. Because the pump current, the DTC ramp current and the ADC ladder all come from such currents and work into rppd resistors or cap_cmim capacitors of their own, their products (Icp times R, the DTC ramp time, the ADC LSB) follow the passives and vbg rather than the mobility.

## Circuit

The core is a beta multiplier in weak inversion. MN1 (20u/1u) and MN2 (eight of the same) share a gate, and the difference of their VGS sits across R1 (about 30 kohm), so the core current is about 2.5 uA and proportional to absolute temperature. A PMOS mirror (4u/2u, long for matching) closes the loop.

The start-up circuit watches a 4x copy of the core current (MS2) against a 1 uA pull-down (MS3). While the core is off the pull-down wins, sx is low, and the weak PMOS MS1 pushes current into ng. Once the core runs, sx sits within 30 mV of vdd and MS1 is off. We use a copy of the current rather than the voltage on ng, because ng is only 0.2 to 0.3 V in weak inversion.

vbg is the VGS of a weak-inversion diode (MN3) plus the drop of twice the core current on R2. The diode falls by about 0.6 mV/K and the R2 drop rises by the same amount, so vbg is flat within 0.4% from -40 to 125 C at tt. Process still moves it, because VGS follows the threshold: vbg is 0.399 V at tt, 0.418 V at the slow corner and 0.374 V at the fast corner.

An error amplifier (NMOS pair on a 5 uA tail, PMOS mirror load) forces vbg onto vr across R3 (16 kohm), so MP6 carries vbg/R3, about 25 uA. The ten outputs are copies of MP6 at twice its width and 1 um length, so each sources 50 uA. pb carries 0.6 pF of cap_cmim to vdd plus nine of the output gates, which sets the dominant pole of the loop.

The oscillator's tail copies ib_vco 80 times, so that output alone gets a low-pass filter on its gate. R6 (500 kohm rppd) and C3 (2.4 pF cap_cmim) put a pole near 130 kHz between pb and MO2. Above 1 MHz this brings the bias block's noise on ib_vco down to that of the tail's own mirror diode. The cost is a slower start, because ib_vco settles a few microseconds after the other outputs (see "Bias: ib_vco noise above that of the oscillator's tail mirror").

vref is vdd/2 from two equal rppd resistors of 120 kohm (5 uA) with 1.9 pF of cap_cmim at the tap. It is a reference for the ADC only and must not be loaded with DC current.

## Ports

| port | direction | use |
|---|---|---|
| vbg | out | reference voltage, for probing only |
| vref | out | vdd/2 for the ADC, 60 kohm source impedance |
| ib_cp, ib_dtc, ib_vco, ib_div2, ib_mmd, ib_lane0 to ib_lane3, ib_adc | out | 50 uA each, sourced into the consumer's own NMOS diode |
| vdd, vss | supply | |

Each output needs at least 0.4 V across its PMOS to stay in saturation, so the consumer's diode must sit below vdd - 0.4 V. Diodes between 0.4 and 0.7 V, as the consumers use, are fine at every corner.

## Output current over corners

The outputs go as vbg/R, so they move with the rppd sheet resistance and with vbg. This is intended. At the slow corner R is 10% high and vbg 5% high, at the fast corner R is 10% low and vbg 6% low, so the outputs are 45 to 52 uA (see the results below).

## Results

The bias testbench loads each output with an NMOS diode between 0.4 and 0.65 V and ramps vdd from 0 in 1 us. It runs 20 us six times: at the corner's own temperature, at -40 C and at 125 C, each once with a free ramp and once with the core held at zero current (ng at vss, pg at vdd) through the ramp and released at 2 us. A run counts as a start when every output other than ib_vco is at 40 uA or more 1.5 us after the release, and every output lies between 40 and 60 uA with vbg above 0.2 V at the end. `startup_ok` is 1 when all six runs start, and `start_fails` counts those that do not. The deadline matters, because the core also leaves its zero state on leakage when hot (see "Bias start-up check did not see a missing start-up device", section Cause). `held_start_ns` and `held_vco_start_ns` are the worst times from the release until ib_cp and ib_vco reach 40 uA.

The currents, the references and the supply are read over the last 0.5 us of the free ramp at the corner temperature. `i_spread_pct` is the largest deviation of any output from the mean of the ten, in percent.

| figure | tt | slow | fast |
|---|---|---|---|
| i_cp_ua | 48.67 | 45.01 | 51.31 |
| i_vco_ua | 49.07 | 45.54 | 51.64 |
| i_spread_pct | 1.09 | 1.53 | 0.86 |
| vbg_v | 0.399 | 0.418 | 0.374 |
| vref_v | 0.600 | 0.570 | 0.630 |
| ivdd_ma | 0.539 | 0.503 | 0.567 |
| held_start_ns | 442 | 634 | 313 |
| held_vco_start_ns | 4400 | 5690 | 3312 |
| start_fails | 0 | 0 | 0 |
| startup_ok | 1 | 1 | 1 |

These come from `signoff sim signoff/vestigespur.toml bias --corner CORNER`. The supply current includes the ten 50 uA outputs, so the block itself draws about 45 uA. With the planted fault tests/faults/bias_no_startup.patch (no start-up devices), `startup_ok` is 0 at all three corners.

## Output noise

The bench also runs `.noise` at the corner temperature on the current that ib_cp, ib_dtc and ib_vco deliver into their diodes. These are the figures that the jitter budget takes for the bias block's share of the pump, DTC and oscillator tail noise. Each is printed as `ib_<output>_noise_<frequency>`, in A^2/Hz.

| A^2/Hz at tt | 10 kHz | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|---|
| ib_cp | 3.4e-21 | 6.1e-22 | 3.1e-22 | 7.8e-23 |
| ib_dtc | 3.6e-21 | 6.4e-22 | 3.3e-22 | 8.2e-23 |
| ib_vco | 5.2e-21 | 1.4e-21 | 4.4e-23 | 1.1e-23 |

At slow and fast every figure lies within 30% of its tt value. For scale, 3.4e-21 A^2/Hz on 50 uA is a relative noise of 1.2e-6 per root hertz. ib_vco is higher than the others below 100 kHz and far lower from 1 MHz up because of its gate filter.

## Crossings

The core started in every run at the four crossings of the ranges, but its outputs left the bench's 40 to 60 uA window: 60.3 uA at ss with bcs passives in the -40 C runs, and 39.9 uA at 3.5 us at ff with wcs passives in the 125 C runs (`make crossings`, note 'Corners: the block benches at the crossings of the ranges').
