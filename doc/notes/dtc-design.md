# DTC

The DTC delays each divider edge by the modulator residue before it reaches the detector. We use a gated current ramp. On the rising edge of `in` a PMOS source starts charging the node `ramp`, which carries a fixed parasitic load plus an 8-bit binary bank of cap_cmim units switched in by the code. A comparator fires `out` when the ramp crosses the trip level, and the DTC then clears the ramp and waits for the next edge.

## How it works

A kit flip-flop (sg13g2_dfrbp_1, D tied high) captures the input edge, so the input pulse can be of any width. Its inverted output, buffered as `reset_ramp`, holds the ramp at ground through XMZ while idle. When it falls, XMZ opens and XMS connects the ramp source XMR (650 uA) to the ramp.

The trip level is a copy of the same reference current (XMT, 100 uA) through an rppd resistor (XRT, about 4.9 kohm), so it sits near 0.48 V at typical and is filtered by 3.7 pF. Both currents come from the bias block's 50 uA, which is vbg over an rppd resistor. The ramp time is C times I_trip R over I_ramp, so the current cancels and the range goes as R times C. The mobility and vbg drop out, and the spread of rppd and cap_cmim (about 10% each) is what is left.

The comparator is a PMOS pair (40 um each on a 300 uA tail) with diode loads, followed by a mirror stage that gives a single-ended output, two inverters and the output driver (sg13g2_inv_4). When `out` rises, three inverters later `rearm_n` resets the flip-flop, which clears the ramp and ends the output pulse. At typical `out` stays high for about 0.75 ns at code 255, and the ramp is back at ground long before the next edge.

Each bit is 2^k cells of 1.2 um square (about 2.35 fF drawn). The switch sits on the bottom plate, so its gate sees the full supply, and its width scales with the bit (1 um a cell), which gives every bit the same RC of about 2 ps. An off bit still couples through its switch junction, so about 1.8 fF of each cell counts towards the range.

Because the code switches the load, the slope at the trip point falls from about 2.5 mV/ps at code 0 to about 1 mV/ps at code 255. Two effects then bend the transfer in opposite directions. The comparator delay grows as the slope falls, and the ramp source kicks pbias when it switches on, so its current is a little higher early in the ramp (see dtc-source-kick.md).

## Ports

| port | direction | meaning |
|---|---|---|
| in | in | divider output, one rising edge per reference cycle |
| out | out | delayed edge to the detector's feedback flip-flop |
| d0 to d7 | in | code, d0 the LSB, 0 or vdd, delay rising with the code |
| ibias | in | 50 uA sourced by the bias block (ib_dtc) into an NMOS diode |
| vdd, vss | supply | 1.2 V |

The code must be stable from the input edge until `out` falls again, which takes up to 2.4 ns at the slow corner. A bit that switches while the ramp is still high pulls the ramp down and can cut the output pulse short.

## Results

All figures are from the `dtc` bench on the schematic, with every code from 0 to 255 swept. The DTC is driven by an mmd_tspc cell (the divider's last stage), biased by the bias block's ib_dtc output, and loaded by an sg13g2_dfrbp_1 clock pin plus 10 fF of wire.

| condition | range_ps | lsb_ps | inl_ps | dnl_lsb | delay0_ps | ivdd_ma |
|---|---|---|---|---|---|---|
| tt, 27 C, 1.2 V | 339.1 | 1.330 | 0.69 | 0.06 | 676 | 0.614 |
| slow: ss, wcs passives, 125 C, 1.14 V | 439.0 | 1.721 | 0.69 | 0.03 | 908 | 0.571 |
| fast: ff, bcs passives, -40 C, 1.26 V | 262.5 | 1.029 | 0.26 | 0.07 | 515 | 0.655 |
| crossing slow_cold: ss, wcs passives, -40 C, 1.14 V | 392.0 | 1.537 | 1.86 | 0.05 | 986 | 0.539 |
| crossing fast_hot_low: ff, bcs passives, 125 C, 1.14 V | 284.0 | 1.114 | 1.07 | 0.05 | 599 | 0.702 |
| crossing: ff, bcs passives, 125 C, 1.26 V | 278.7 | 1.093 | 1.47 | 0.09 | 531 | 0.748 |

The runs were made with `signoff sim signoff/vestigespur.toml dtc --corner tt` (and `slow`, `fast`), and the slow_cold and fast_hot_low rows with `signoff sim signoff/crossings/crossings.toml dtc --corner slow_cold` (and `fast_hot_low`). The ff row at 125 C and 1.26 V comes from `--corner fast --at temp=125` on the bench before its divider cell was held in the operating point (note 'DTC bench: the sequence run out of step at the slow and cold crossing').

The INL is mostly a smooth bow with its peak near mid-code, and its sign changes with the corner. At typical and slow the line sags (-0.7 to -0.8 ps), because the pbias kick of the ramp source still gives short ramps a little extra current. At the fast and hot crossings it bulges (+1.1 ps at 1.14 V, +1.5 ps at 1.26 V), because the comparator slows down and its delay then grows with the ramp time. At the slow and cold crossing it is S-shaped, +0.6 ps near code 32 and -1.9 ps near code 160. There the ramp itself is straight and the error is the comparator's, whose tail runs out of headroom (note 'DTC bench: the sequence run out of step at the slow and cold crossing'). Both crossings miss the 1 ps target.

The range row of the specification asks for at least 230 ps at every corner. The design target is 257 ps at the shortest corner or crossing, and the shortest run is the fast corner at 262.5 ps.

ivdd_ma is the DTC's own supply over one 6.667 ns reference period at code 255 (the worst case), and excludes the 50 uA that the bias block sources into `ibias`. It is above the 0.42 mA (0.5 mW) in the plan. Most of it is static: 300 uA in the comparator tail, 100 uA in the trip copy and 50 uA in the reference branch. The rest is mostly the ramp source, which keeps running after the trip until the reset arrives a few hundred picoseconds later.

The delay also depends on the previous codes. The sequence run of the bench (input edges 6.667 ns apart, as in the loop) gives the following, against the single-edge sweep.

| condition | alternating_error_ps | random_error_ps | slope_code0_mv_ps | slope_code255_mv_ps |
|---|---|---|---|---|
| tt, 27 C, 1.2 V | 3.97 | 3.98 | 2.44 | 0.94 |
| slow: ss, wcs passives, 125 C, 1.14 V | 5.04 | 5.20 | 2.01 | 0.75 |
| fast: ff, bcs passives, -40 C, 1.26 V | 3.39 | 3.45 | 2.85 | 1.16 |
| crossing slow_cold: ss, wcs passives, -40 C, 1.14 V | 3.04 | 2.16 | 2.18 | 0.78 |
| crossing fast_hot_low: ff, bcs passives, 125 C, 1.14 V | 2.85 | 2.78 | 2.47 | 1.04 |

Code 0 after code 0 matches the sweep within 0.5 ps at tt and slow, and code 0 after code 255 comes 3.8 to 4.0 ps late at tt and 4.7 to 5.0 ps late at slow, so the error follows the previous code. We expect it comes from the previous cycle's disturbance of pbias and the trip node, which recover over several reference periods, but the causes have not been separated. Before the bench held its divider cell in the operating point, every sweep edge started from a half-set cell and came out about 4 ps early, which doubled these figures.

## Jitter

ngspice has no noise in transient, so the jitter is an estimate. We take the comparator's input noise from a .noise run with the ramp node held at the balance point, integrated from 10 kHz to 100 GHz and divided by the low-frequency gain. Noise of the bias path is left out, because it moves the ramp current and the trip level together. We divide by the ramp slope at the trip point at code 255 (the worst code). The ramp source's own thermal noise, integrated over the ramp, and the kT/C of the reset are added by hand.

| source | at the ramp | jitter at code 255 |
|---|---|---|
| comparator, including the trip copy | 0.265 mV | 0.28 ps |
| ramp source thermal noise | 0.20 mV | 0.21 ps |
| reset kT/C | 0.08 mV | 0.08 ps |
| total (root sum square) | | 0.36 ps |

The `dtc_jitter` deck makes the same estimate automatically, with the comparator biased where its output sits at a quarter of the supply, and gives more: 0.58 ps at tt (0.51 ps from the comparator), 0.82 ps at slow and 0.43 ps at fast, at code 255.

The ramp source figure takes 4kT gm with gm of about 4.6 mS (650 uA at the reference's overdrive of about 0.28 V), integrated over the 0.5 ns ramp onto the 0.68 pF that the ramp sees at code 255. The slope at the trip point is 0.96 mV/ps at code 255 and 2.5 mV/ps at code 0, so the low codes are about 2.5 times quieter. The flip-flop and the buffers in front of the ramp are not included.

The ramp source alone uses up the 0.2 ps target. A larger overdrive on the ramp source (lower gm for the same current) and a higher trip level are the next things to try, and both need the comparator tail to get its own bias so that it keeps its headroom.

## Bench

The `dtc` bench runs one transient for each code, from an operating point with the DTC idle, and measures from the 50% crossing of `in` to that of `out`. Codes 0 and 255 run first, and every other code stops 150 ps after its expected output edge. The operating point also sets the input flip-flop's slave latch, which can otherwise settle at mid-supply and make the first edge early. The divider cell's qb is held at the supply by `.ic`, because the shunt below pulls it down against the nodeset (to 0.7 V at tt and to ground at ss and -40 C), and the cell then gives a weaker first edge or one a clock late.

A last transient clocks the divider cell at 300 MHz, so that the input edges come 6.667 ns apart as in the loop, and changes the code 3.5 ns after each edge. It runs three edges at code 0, codes 255 and 0 four times in turn, and 24 codes drawn with Python's `random.Random(2026)`. Every input edge must come within 1 ns of the start of its reference period, or the bench prints no figures. Each of these edges is compared with the sweep at its code, and the worst differences are printed as `alternating_error_ps` and `random_error_ps`, with the larger of the two as `sequence_error_ps`. The same run gives the ramp slope where the ramp crosses the trip level at codes 0 and 255 (`slope_code0_mv_ps`, `slope_code255_mv_ps`), and the supply current over the reference period that starts with the first code-255 edge (`ivdd_ma`). When any of these measures fails, the bench prints no figures.

The sweep clocks the divider cell at 1 GHz. The bench sets a 1 Tohm shunt on every node, because the floating nodes of the TSPC cell stop the operating point from converging at ss and -40 C (see dtc-bench-cold-start.md). The maximum time step is 8 ps, which leaves about 0.05 ps of numerical scatter on each code-to-code step.

The jitter estimate comes from its own deck, `dtc_jitter`, at code 255. It holds the ramp through 1 ohm, moves the hold by bisection until the comparator output sits at a quarter of the supply, and takes the comparator's input noise from .noise over 10 kHz to 100 GHz. The ramp source is then switched onto the held ramp for its white noise, and one input edge gives the slope. The source noise is integrated over a ramp from vss to the trip level, and the kT/C of the reset on the ramp load is added.

## Open items

- Jitter is estimated at about 0.36 ps rms at code 255, above the 0.2 ps target.
- The INL is 1.1 ps at the fast and hot crossing (1.5 ps at 1.26 V) and 1.9 ps at the slow and cold crossing, above the 1 ps target. The corners themselves stay under 1 ps.
- The supply current is about 0.6 mA, above the 0.42 mA in the plan.
- The delay depends on the previous code by up to 5 ps (`sequence_error_ps`), and the cause has not been separated.
- The dependence of the delay on the previous code has not been measured.

## Crossings

At the four crossings of the ranges the range held (284 to 403 ps), but at ss, wcs, -40 C and 1.14 V the delay in a run of edges differed from the idle sweep by 393 ps, and the INL was 1.84 ps there and 1.12 ps at ff, bcs, 125 C and 1.14 V (`make crossings`, note 'Corners: the block benches at the crossings of the ranges').

The 393 ps was the bench's, not the DTC's. At ss and -40 C its divider cell woke one clock late, so every code change of the sequence run landed 30 ps before an input edge. With the cell held in the operating point the sequence error is 3.0, 2.9, 3.6 and 5.4 ps at slow_cold, fast_hot_low, slow_bcs and fast_wcs, the range is unchanged within 0.1 ps, and the INL is 1.86, 1.07, 0.64 and 0.21 ps. At slow_cold the INL comes from the comparator's delay (note 'DTC bench: the sequence run out of step at the slow and cold crossing').
