# Reference buffer, detector, pump and proportional RC

These four blocks turn the timing error between the reference and the DTC output into a voltage on vp, which the varactor turns into frequency and the ADC samples 2.0 ns after each reference edge.

## Reference buffer (refbuf)

The reference arrives from a 50 ohm source, 0 to vdd with 200 ps edges. We couple it through 0.6 pF of cap_cmim onto node `x`, and a 31 kohm rppd from the first inverter's output back to `x` biases that inverter at its own trip point. The average of the input then lands on the trip point whatever the source's levels are, so the duty cycle stays at 50% within 0.2% at every corner. Three more inverters, with the same 2 to 1 PMOS to NMOS ratio, sharpen the edge and drive `ref`.

The coupling time constant is about 19 ns. Below about 8 ns, `x` would droop back across the trip point within one half period and give false edges. The cost is a slow start. A source that starts at 0 V moves the delay by tens of picoseconds over the first several time constants, so both benches hold the source at vdd/2 for the operating point.

## Detector (pfd)

Two kit flip-flops (sg13g2_dfrbp_1) with D tied high are clocked by `ref` and `fb`. The up flip-flop's Q drives `upb` through an sg13g2_inv_4, and its Q_N gives `up`. The down flip-flop's Q_N drives `dn` through a hand-sized inverter, which is slower than a kit inverter on purpose. The PMOS switch gate comes one stage later and carries the larger load, and the slow inverter lines the two switch edges up within 10 ps at every corner.

The reset is a NAND of `up` and `dn`, one inverter and a NOR with `hold`. It clears both flip-flops 162 ps after the later switch gate crosses vdd/2 at typical (120 ps fast, 221 ps slow), when both switches are fully on. The up and down pulses in lock are then 380 ps wide at typical, and they end about 0.7 ns after the reference edge (1.0 ns at slow), well before the ADC samples at 2.0 ns.

While `hold` is high the NOR keeps `rstb` low, so both flip-flops stay cleared, both switches stay off and vp relaxes to the divider voltage. Band search uses this to keep vp at vref.

## Charge pump (cp)

The 50 uA from the bias block enters an NMOS diode and is mirrored ten times into the down source. Both sources are switched at their drains, so the pump draws current only during the pulses. Steering the current into a dump node instead would cost 1.2 mW against the 0.5 mW budget of pump and detector.

The NMOS sink has a large output conductance at every length in this kit, about 2% per 100 mV, and there is no headroom for a cascode at vp = 0.3 V or 0.9 V. We therefore keep a replica of both paths at one tenth, with its switches held on, and let a small amplifier set the PMOS gate `pg` so that the replica's middle node follows vp. The up current then tracks the down current at any vp. The amplifier runs on 1 uA, and the 15 pF on `pg` is its dominant pole, so it settles in 30 to 40 ns and does not ring. It only has to follow the average of vp.

Each pulse swings the source drains `ns` and `ps` by about 0.4 V, which kicks the bias gates and pulls charge from vp. MOS capacitors of about 11 pF on `ibias` and on `pg` hold the gates, equal 40 um switches make the two gate kicks cancel, and a 216 fF cap on `ns` balances the charge that the much larger `ps` node returns at turn-on.

## Proportional RC (prop_rc)

Two 15 kohm rppd resistors divide vdd to vdd/2 with a Thevenin resistance of 7.5 kohm, and a cap_cmim of 263 fF brings vp to about 0.67 pF with everything else on the node, for a time constant near 5 ns. The other loads are the varactor pair, the pump's switch drains and amplifier input, the ADC's input filter (97 fF behind 1.35 kohm, with the 100 fF sampling capacitor behind that while it tracks) and 10 fF of wire. The divider draws 40 uA. The capacitor was 356 fF until the ADC got its input filter, and the AC run that gave 0.668 pF and 7.50 kohm at typical was made then. It has not been repeated.

## Ports

| subckt | ports |
|---|---|
| refbuf | ref_in ref vdd vss |
| pfd | ref fb hold up upb dn dnb vdd vss |
| cp | up upb dn dnb vp ibias vdd vss |
| prop_rc | vp vdd vss |

| port | direction | meaning |
|---|---|---|
| ref_in | in | reference through 50 ohm, 0 to vdd |
| ref | out | buffered reference to the detector, the ADC and the logic |
| fb | in | DTC output |
| hold | in | high keeps both flip-flops cleared and the pump off |
| up, upb, dn, dnb | pfd out, cp in | switch drives, `upb` and `dn` active, `up` and `dnb` unused in the pump |
| vp | inout | proportional node, to the varactor and the ADC |
| ibias | in | 50 uA sourced by the bias block into the pump's NMOS diode |

## Results

All figures are from the schematic, `signoff sim signoff/vestigespur.toml BENCH --corner CORNER`. The first table is the `pfdcp` bench and the second the `refbuf` bench.

| figure | tt | slow | fast |
|---|---|---|---|
| ref_spur_dbc | -70.4 | -61.8 | -75.4 |
| kvp_mhz_per_v | 103.5 | 102.0 | 104.1 |
| ripple_mv (peak to peak) | 80.4 | 86.0 | 74.6 |
| ripple_150mhz_mv | 1.75 | 4.78 | 0.98 |
| pulse_ps | 381 | 539 | 275 |
| cp_mismatch_pct | 0.47 | 2.20 | 0.34 |
| icp_ua | 497 | 483 | 512 |
| slope_mv_per_ps | 0.465 | 0.499 | 0.423 |
| sample_slope_mv_per_ps | 0.412 | 0.350 | 0.476 |
| sample_delay_ns | 1.95 | 2.22 | 1.71 |
| vp_ripple_2f_mv (amplitude) | 25.4 | 20.4 | 29.1 |
| sample_ripple_mv | 0.032 | 0.017 | 0.095 |
| sample_ripple_ps | 0.078 | 0.047 | 0.199 |
| hold_offset_mv | 0.02 | 0.07 | -0.03 |
| ivdd_ma | 0.245 | 0.244 | 0.251 |

The ADC's input filter took about 95 fF of direct capacitance off vp, so the peak-to-peak ripple (mostly switch-edge spikes) and the 150 MHz component grew against the earlier figures, which were -70.5, -62.5 and -78.1 dBc of spur. The crossing runs below were made before that change and have not been repeated.

| figure | tt | slow | fast |
|---|---|---|---|
| delay_ps | 147.8 | 195.9 | 110.7 |
| duty_pct | 49.88 | 49.89 | 49.84 |
| jitter_fs (estimate) | 80 | 116 | 60 |
| ivdd_ma | 0.057 | 0.052 | 0.063 |

Both benches were also run once at the crossings (`--at temp=-40` on the slow corner, `--at temp=125 --at vdd=1.14` on the fast corner).

| figure | slow, -40 C | fast, 125 C, 1.14 V |
|---|---|---|
| ref_spur_dbc | -63.1 | -64.7 |
| kvp_mhz_per_v | 102.0 | 108.9 |
| cp_mismatch_pct | 0.58 | 1.70 |
| icp_ua | 463 | 512 |
| slope_mv_per_ps | 0.597 | 0.467 |
| pulse_ps | 523 | 350 |
| hold_offset_mv | 0.00 | 0.34 |
| refbuf delay_ps | 195.4 | 131.4 |
| refbuf duty_pct | 49.89 | 49.83 |
| refbuf jitter_fs | 64 | 108 |

The specification's limit on the reference spur is -40 dBc, and the plan's budget is -55 dBc. The peak-to-peak ripple is mostly made of spikes shorter than 200 ps at the switch edges, which carry little energy at 150 MHz, so the spur is computed from the 150 MHz component. The pump and detector draw 0.29 mW at typical, including the 50 uA bias input and the divider, against a budget of 0.5 mW.

## The pfdcp bench

The bench drives the buffer from a 50 ohm source and `fb` from a pulse through an sg13g2_buf_2. It loads `ref` and vp with the whole ADC (on a supply of its own, with vref through 60 kohm and 1.9 pF as from the bias block, and its own 50 uA), and vp also with the oscillator at coarse code 16 and fine code 128, whose outputs carry div2 and mmd_cml as in the oscillator bench. A first short run moves the `fb` edge so that both detector inputs cross vdd/2 together. The runs that follow are these.

1. A DC sweep of vp from 0.3 to 0.9 V on two extra pump copies, one with only up on and one with only down on, gives `cp_mismatch_pct` and `icp_ua` (at 0.6 V).
2. Five runs with `fb` late by -50, -25, 0, 25 and 50 ps give vp 2.0 ns after the fourth reference edge, and `slope_mv_per_ps` is the least-squares slope. The ADC tracks for the cycle before that edge and opens about 2 ns after it, and the held sample read 3 ns after the edge gives `sample_slope_mv_per_ps` the same way, with the ADC's own sampling delay as `sample_delay_ns`. The tank is quiet in these runs (no tail current), so the varactor loads vp with its small-signal capacitance.
3. One run with `hold` high and both clocks running gives `hold_offset_mv` over the fourth cycle.
4. Two runs with `hold` high, the tank running and 6.7 uA pushed into or out of vp give the oscillator frequency at vp about 50 mV either side of vdd/2. `kvp_mhz_per_v` is the frequency step over the measured vp step.
5. The lock run, with the tank running, settles for two cycles and measures over the third. It gives the ripple, the pulse width (both switch drives high, at the NAND), the supply current and the amplitude A of the 150 MHz component of vp. The spur at the divide-by-2 outputs is 20 log10(beta/2) with beta = (Kvp/2) A / 150 MHz. In this run the ADC tracks from the second edge and opens 2 ns after the third, and the oscillator ripple left on its sampling cap just before it opens gives `sample_ripple_mv` and, over `sample_slope_mv_per_ps`, `sample_ripple_ps`. `vp_ripple_2f_mv` is the amplitude of the same ripple on vp.

When a measure fails, the bench prints no figures. The dc sweep needs `option rshunt=1e12` because of the ADC's floating held nodes.

## Jitter estimate

ngspice has no noise in transient, so the buffer's added jitter is an estimate. The operating point puts the first inverter at its trip point, and a .noise run gives its output noise from 10 kHz to 100 GHz (0.94 mV at typical, source resistor and bias resistor included). Each stage's contribution is that noise over the slope of the stage's output edge where it crosses its switching point, and the four are added in power. The later stages are given the first stage's noise, which bounds their own because they are wider and drive more capacitance. Noise held at the trip point over the whole band overstates what an edge passing through in tens of picoseconds collects, so the figure is on the high side.

## Open points

- The timing-error slope is taken with the tank quiet. With the tank running the varactor's averaged capacitance is somewhat different, so the slope with a running tank may differ somewhat.
- The pump's mismatch at the slow corner rises to 5% at vp = 0.95 V, just outside the range the plan asks for.
- The crossing with passives against transistors (slow transistors with fast passives, and the reverse) has not been run.
- The amplifier in the pump needs 30 to 40 ns to follow a change of the vp average. Faster moves of vp, as in acquisition, see the bare mirrors until it catches up, with the down current moving about 2% per 100 mV.

## Crossings

Every pfdcp row held at the four crossings of the ranges: reference spur -56.3 dBc or lower, pump mismatch at most 2.20%, held vp within 0.32 mV and sample ripple at most 0.415 ps (ff, bcs, 125 C, 1.14 V), from `make crossings` (note 'Corners: the block benches at the crossings of the ranges').
