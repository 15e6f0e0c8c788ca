# Multi-modulus divider: structure and modulus timing

The divider (circuits/mmd.sp) is a chain of four 2/3 cells. The first cell (mmd_cml) is CML and is clocked by the oscillator tank through coupling caps. The other three (mmd_tspc) are TSPC flip-flop pairs, each clocked by the output of the cell before it. The modulus is 16 + p, so p = 13, 14 and 15 give 29, 30 and 31, and p3 and p2 stay high over the whole range.

Each cell holds two flip-flops. Q toggles, and M samples the modulus input of the cell on the edge where Q rises (M = modin and not Q). When M and p are both high, Q stays high for one more input period (Q = not Q or M and p). M is the modulus output to the cell before it, and the last cell has modin tied high. div is M of the last cell through two inverters, so it rises once per division cycle and stays high for 8 to 12 input periods.

## Ports

| subckt | ports | notes |
|---|---|---|
| mmd | inp inn p0 p1 p2 p3 div ibias vdd vss | ibias takes 50 uA, div drives the DTC input |
| mmd_cml | inp inn p modin out ibias vdd vss | out is CMOS and clocks the second cell |
| mmd_tspc | clk p modin modout out vdd vss | out clocks the next cell, modout goes to the cell before |

## When p may change

The modulus launched after div edge k sets the count from edge k to edge k+1, so the logic launches the modulus for a cycle from the feedback edge that starts it. From the cell logic, the last cell reads p3 on the 8th input edge after the edge that launches div, the third cell reads p2 on the 12th, the second p1 on the 14th and the first p0 on the 15th. The divider latency from the launching input edge to div is about 3.6 input periods at tt (0.8 ns), so p0 and p1 are read about 10 input periods after the div rising edge (2.3 ns at 4.46 GHz) and the last read of a cycle comes about 18 input periods before the next div edge. Between 29 and 31 only p0 and p1 move, so p may change anywhere from 18 input periods before to 10 input periods after a div rising edge. If p3 or p2 were ever moved, they would have to settle within 4 input periods of the edge.

In the testbench, p is launched by kit flip-flops clocked from div through two inverters and settles 0.25 to 0.31 ns after the edge, and every cycle was counted right at all three corners. In scratch runs at tt and 4.46 GHz with the flip-flop clock delayed, p settling 1.5 and 2.2 ns after the edge still set the cycle that edge starts, and p settling 2.7 ns after the edge took effect a cycle late. The slow corner adds about 0.3 ns of latency, so its window ends near 2 ns.

## Results

The testbench (benches/mmd.sp) drives the divider from a 150 ohm differential source at 300 mV peak per side about vdd. It counts every cycle at 4.46 GHz with p held at 13, 14 and 15 and then stepped through 13, 15, 14, 13, 14, 15, and then raises the input exponentially (about 0.3 GHz per division cycle) until the count fails. The supply current includes the 50 uA bias input.

| corner | count_ok | fmax_ghz | ivdd_ma |
|---|---|---|---|
| tt | 1 | 7.88 | 1.94 |
| slow | 1 | 5.25 | 1.67 |
| fast | 1 | 7.80 | 2.15 |

On their own, in scratch runs at the slow corner, mmd_cml divides by 2 and 3 at 5.5 GHz and mmd_tspc divides by 2 and 3 at 2.8 GHz from an inverter-driven clock. At the slow corner the whole chain also counted right at a fixed 5.5 GHz with the sequence and at 5.6 GHz with p held, so the chirp figure there is on the low side of what the chain can do at a fixed frequency.

## Crossings

At ss, bcs, 125 C and 1.14 V the first cell gave no output edge with the bench's drive at 0.3 V a side, and counted exactly at 0.75 V. The other three crossings of the ranges counted exactly at both drives (`make crossings`, note 'Corners: the block benches at the crossings of the ranges').
