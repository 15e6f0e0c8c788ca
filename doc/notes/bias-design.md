# Bias block

The bias block makes one voltage, vbg, and turns it into currents of vbg over an rppd resistor. Because the pump current, the DTC ramp current and the ADC ladder all come from such currents and work into rppd resistors or cap_cmim capacitors of their own, their products (Icp times R, the DTC ramp time, the ADC LSB) follow the passives and vbg rather than the mobility.

## Circuit

The core is a beta multiplier in weak inversion. MN1 (20u/1u) and MN2 (eight of the same) share a gate, and the difference of their VGS sits across R1 (about 30 kohm), so the core current is about 2.5 uA and proportional to absolute temperature. A PMOS mirror (4u/2u, long for matching) closes the loop.

The start-up circuit watches a 4x copy of the core current (MS2) against a 1 uA pull-down (MS3). While the core is off the pull-down wins, sx is low, and the weak PMOS MS1 pushes current into ng. Once the core runs, sx sits within 30 mV of vdd and MS1 is off. We use a copy of the current rather than the voltage on ng, because ng is only 0.2 to 0.3 V in weak inversion.

vbg is the VGS of a weak-inversion diode (MN3) plus the drop of twice the core current on R2. The diode falls by about 0.6 mV/K and the R2 drop rises by the same amount, so vbg is flat within 0.4% from -40 to 125 C at tt. Process still moves it, because VGS follows the threshold: vbg is 0.399 V at tt, 0.418 V at the slow corner and 0.374 V at the fast corner.

An error amplifier (NMOS pair on a 5 uA tail, PMOS mirror load) forces vbg onto vr across R3 (16 kohm), so MP6 carries vbg/R3, about 25 uA. The ten outputs are copies of MP6 at twice its width and 1 um length, so each sources 50 uA. pb carries 0.6 pF of cap_cmim to vdd plus the ten output gates, which sets the dominant pole of the loop.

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

The bias testbench ramps vdd from 0 in 1 us, holds it for 3 us, and reads the settled values over the last 0.5 us with each output loaded by an NMOS diode between 0.4 and 0.65 V. `i_spread_pct` is the largest deviation of any output from the mean of the ten, in percent. `startup_ok` is 1 when every output lies between 40 and 60 uA and vbg is above 0.2 V.

| figure | tt | slow | fast |
|---|---|---|---|
| i_cp_ua | 48.7 | 45.0 | 51.3 |
| i_spread_pct | 1.09 | 1.53 | 0.87 |
| vbg_v | 0.399 | 0.418 | 0.374 |
| vref_v | 0.600 | 0.570 | 0.630 |
| ivdd_ma | 0.539 | 0.503 | 0.567 |
| startup_ok | 1 | 1 | 1 |

These come from `signoff sim signoff/vestigespur.toml bias --corner CORNER`. The supply current includes the ten 50 uA outputs, so the block itself draws about 45 uA.
