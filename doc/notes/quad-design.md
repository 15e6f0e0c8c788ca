# Quadrature generator: div2 and the lane buffers

The quadrature generator (`quadgen`) takes the tank voltage and gives the four lane clocks at half the oscillator frequency. A CML master-slave divide-by-2 (`div2`) makes I and Q, and four identical lane buffers (`lanebuf`) turn them into CMOS clocks for the lane routes. The block is drawn as one layout, so the two latches are a matched pair and the four buffers are identical copies.

## div2

The tank sits at vdd with several hundred mV per side, which is far above any gate bias we could use in a stacked latch. We therefore AC couple the tank into the clock gates (294 fF each) and bias them through 2.6 kohm from the ibias node. The ibias diode is a 1:15 replica of one clock device over 30 times the shared 80 ohm tail resistor, which carries the current of two clock devices, so the clock common mode gives about 0.75 mA per clock device at rest.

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

The quad bench drives quadgen from two sines about vdd through 50 ohm per side. Their phase is a PWL node, so the input frequency is piecewise constant and the input phase at any edge is exact. Each output drives 50 ohm into 150 fF, and each lane bias port takes 50 uA. A 30 ps pulse of 50 uA across the master outputs tips the divider off its metastable point.

The bench runs twice, at 0.3 V and at 0.75 V a side, which are the ends of the tank swing. Each run holds 4.46 GHz for 66 input cycles. From 10 ns it takes eight output cycles and, in each, the next rising edge of ck90, ck180, ck270 and ck0 after the ck0 edge. The four spacings of a cycle add up to one output period, and the error is the largest deviation of a mean spacing from 90 degrees, ck270 to ck0 included. A lane that fires out of order lands past the next ck0 edge, and the run then prints no figures. The divider's range has a deck of its own (benches/quad_fmax.sp), because the loop's configuration runs the quad bench for 12 mismatch samples at every corner and the range is needed only once per corner. It has the same drive, loads and kick at 0.3 V a side, holds 4.46 GHz for 45 input cycles (the same 10 ns of settling) and then steps the input to 4.8, 6.0, 7.0 and 8.0 GHz for 52 input cycles each. After 4 output cycles of settling, the divider passes a step when its output advances by exactly 40 input cycles (within half a cycle) over the next 20 output cycles with at least 200 mV of differential swing. A divider that slips one count in ten is two cycles off and fails.

| figure | meaning |
|---|---|
| error_deg | largest deviation from 90 degrees of the spacing between adjacent rising edges at the samplers, at vdd/2, worst of the two swings |
| duty_err_pct | largest deviation of a sampler duty cycle from 50%, worst of the two swings |
| fmax_ghz | quad_fmax deck only, highest step that the divider passed at 0.3 V a side; 8 means every step passed; missing when 4.8 GHz fails |
| ivdd_ma | quadgen supply current at 4.46 GHz, bias currents excluded, larger of the two swings |

The measures are checked by tests/test_quad_bench.py, which runs both decks on a stand-in quadgen of behavioural sources with known skews, duty cycles and a divider that slips one count in ten.

## Results

These are from `signoff sim signoff/vestigespur.toml quad --corner CORNER -j 1` with 12 mismatch samples at each corner, on the schematic, with the self-biased lane buffer and the bench described above.

| corner | error_deg, 12 samples | without mismatch | duty_err_pct | fmax_ghz | ivdd_ma |
|---|---|---|---|---|---|
| tt | 0.93 to 3.90 | 0.002 | 0.99 to 1.63 | 8 (all samples) | 7.41 to 7.46 |
| slow | 0.89 to 4.29 | 0.003 | 0.50 to 1.56 | 8 (all samples) | 6.25 to 6.27 |
| fast | 0.80 to 2.81 | 0.002 | 1.19 to 1.69 | 8 (all samples) | 8.57 to 8.63 |

The limit of 3 degrees is not met at tt (sample 4 at 3.90) or slow (samples 4, 7 and 12 at 4.29, 3.56 and 3.26). With the fitted-grid measure this lane buffer scored 2.09 at tt and 2.40 at slow, so the failure was there before and the old measure hid it (see "Quadrature error scored against a fitted grid"). The divider passes every step to 8 GHz at 0.3 V a side at every corner.

## Open items

The lane buffer still takes one divider output, so it has no common-mode rejection and no matching of its own. A differential first stage with duty-cycle correction worked at tt but lost its edges at slow at 0.3 V a side (see "Differential lane buffer without edges at the slow corner"), and the self-biased inverter is back in its place. The settling and loop-gain work on that design is in "Duty loop settling in the lane buffer" and "Active duty loop in the lane buffer".

The mmd bench still drives 0.3 V a side only.

## Crossings

The extracted block held at the four crossings of the ranges: nominal quadrature error at most 0.12 degrees, duty error at most 2.41% and a highest input frequency of 6 GHz or more (`make crossings`, note 'Corners: the block benches at the crossings of the ranges').
