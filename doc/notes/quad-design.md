# Quadrature generator: div2 and the lane buffers

The quadrature generator (`quadgen`) takes the tank voltage and gives the four lane clocks at half the oscillator frequency. A CML master-slave divide-by-2 (`div2`) makes I and Q, and four identical lane buffers (`lanebuf`) turn them into CMOS clocks for the lane routes. The block is drawn as one layout, so the two latches are a matched pair and the four buffers are identical copies.

## div2

The tank sits at vdd with several hundred mV per side, which is far above any gate bias we could use in a stacked latch. We therefore AC couple the tank into the clock gates (294 fF each) and bias them through 2.6 kohm from the ibias node. The ibias diode is a 1:15 replica of one clock device over a 15:1 copy of the tail resistor, so the clock common mode gives about 0.75 mA per clock device at rest.

Each latch is a plain CML latch with 400 ohm rppd loads, a 16u sense pair, a 16u cross-coupled pair and a 36u/0.2u clock pair. The clock pair has no current source under it, because at 1.14 V there is no room for one (see quad-tail-headroom.md). Instead the two clock devices share an 80 ohm resistor to ground. It costs about 0.12 V and makes the pair steer on the difference of the two clock phases, which halved the I/Q skew from device mismatch.

The master is transparent while ckp is high and drives i and ib. The slave is transparent while ckn is high and drives q and qb, so q lags i by a quarter of the output period.

Note that the divider current depends on the tank swing, since the clock devices see the full coupled sine. At typical it is 2.9 mA at 300 mV per side and 3.1 mA at 500 mV.

## lanebuf

Each lane buffer couples its inp input through 250 fF into an inverter biased by a 9.6 kohm feedback resistor from its own output. That feedback holds the input near the inverter's trip point, so each edge is set by the crossing of the CML waveform through its own average. The inn input is not used. Every div2 output feeds the inp of exactly one lane (ck0 takes i, ck180 takes ib, and so on), so the four outputs still see the same load, and a dummy on inn would only double that load.

The chain after the first inverter is a copy of it (same length and ratio, so its threshold sits where the first stage is biased), a 4u/8u predriver and a 10u/20u driver drawn as two instances. The driver ratio was trimmed so that the duty cycle at the sampler stays within 1.3% of 50% at the three corners. The first two stages use 8u/16u devices at 0.26 um because they carry most of the lane-to-lane skew (see quad-mismatch.md).

The lane buffer needs no bias current. Its ibias port ends in an NMOS diode so that the bias block's output has a load, and the bias block may drop those four outputs if it prefers.

## Ports

| subckt | ports |
|---|---|
| div2 | inp inn i ib q qb ibias vdd vss |
| lanebuf | inp inn out ibias vdd vss |
| quadgen | inp inn ck0 ck90 ck180 ck270 ib_div ib_lane0 ib_lane1 ib_lane2 ib_lane3 vdd vss |

In `quadgen`, lane 0 gets (i, ib), lane 1 (q, qb), lane 2 (ib, i) and lane 3 (qb, q), with the first of each pair on inp. ck90 lags ck0 by 90 degrees.

| block | transistors | supply current at typical |
|---|---|---|
| div2 | 13 | 2.9 mA |
| lanebuf | 11 | 1.0 mA each, 4.1 mA for four |
| quadgen | 57 | 7.0 mA |

## Bench

The quad bench drives quadgen from two 300 mV sines about vdd through 50 ohm per side, at 4.46 GHz. Each output drives 50 ohm into 150 fF. A perfectly matched divider starts at its metastable point, so a 30 ps pulse of 50 uA across the master outputs tips it. Measurement starts at 4 ns, when the clock coupling and the lane self-bias have settled. It then averages eight output cycles.

| figure | meaning |
|---|---|
| error_deg | largest deviation of a rising edge at a sampler from its ideal quadrature position, after removing the common delay |
| duty_err_pct | largest deviation of a sampler duty cycle from 50%, at vdd/2 |
| fmax_ghz | highest input frequency of a sweep from 4.8 to 7.0 GHz in 0.2 GHz steps at which both div2 outputs cross once per input period with over 100 mV of swing |
| ivdd_ma | average quadgen supply current, bias currents excluded |

A sweep that passes every step prints 7, so 7 means at least 7 GHz. The bench takes about 45 s per sample at one thread.

## Results

These are from `signoff sim signoff/vestigespur.toml quad --corner CORNER` with 12 mismatch samples at each corner, on the schematic.

| corner | error_deg, 12 samples | duty_err_pct | fmax_ghz | ivdd_ma |
|---|---|---|---|---|
| tt | 0.55 to 2.09 | 0.93 to 1.56 | 7 (all samples) | 6.89 to 7.01 |
| slow | 0.55 to 2.40 | 0.47 to 1.53 | 7 (all samples) | 5.97 to 6.04 |
| fast | 0.59 to 1.60 | 1.21 to 1.72 | 7 (all samples) | 7.80 to 7.95 |

Without mismatch, error_deg is below 0.05 degrees at all three corners and the duty cycle is 49.8%, 51.1% and 51.3% at slow, typical and fast.

## Open items

Every corner meets the 3 degree limit, but only the fast corner is near the 1.5 degree budget (1.60). Typical reaches 2.09 and slow 2.40. What remains is mostly the lane buffer's first stage, whose self-bias cancels only part of its offset, and the div2 clock pair. A differential first stage in the lane buffer is the next step, and the extracted layout will add its own skew.

The divider passes the whole sweep, so its real top frequency at slow is above 7 GHz. At slow it still divides 4.46 GHz at 180 mV per side and stops at 130 mV.
