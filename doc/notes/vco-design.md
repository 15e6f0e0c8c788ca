# VCO

The oscillator is an NMOS cross-coupled pair on an LC tank, with the coil's centre tap on vdd and a 4 mA tail mirrored from the bias block's 50 uA. The tank capacitance comes from four places: a 5-bit coarse bank of switched MIM caps for band selection, an 8-bit fine bank of switched MOS caps for the digital integral path, a MOS varactor pair for the analog proportional path (vp), and the fixed parasitics of the pair, the coil and the two loads (div2 and mmd_cml). A larger coarse or fine code adds capacitance, so it lowers the frequency, and a higher vp raises it.

## How it works

The coil (`coil`) is a lumped model: 2.84 nH end to end, split into two halves with the centre tap between them, a series resistance that gives a Q of 10 at 4.46 GHz, and 20 fF from each end to substrate. Its Q therefore falls with frequency (9.0 at 4.0 GHz) and has no temperature coefficient.

Each coarse unit (`coarse_bank`) is a 16 fF cap_cmim on each side with a 6.2 um NMOS switch between the bottom plates. Bit k has 2^k units, built with the multiplier so that every part scales exactly. An off unit has its plates held at vdd through 40 kohm of rppd from an inverted copy of the bit. The plates swing about 0.8 V above vdd, so they must not see a p+ junction (see vco-bank-pullup.md), and every unit needs its own resistor to keep the bank binary (see vco-bank-dnl.md). One unit measures 8.2 fF differential with a Q of 40 when on, and 2.5 fF with a Q of 11 when off. The off-state Q comes from the bias resistors, so the tank is lossiest at the top of the band, where it has the most margin.

Each fine unit (`fine_bank`) is an NMOS of 0.15 um by 0.17 um with its gate on a tank side. The source and drain of the two sides' units of a bit share a drive node, which an inverter pulls low for a set bit, inverting the channel. The drive node carries no differential current, so the inverter does not load the tank. The inverters of bits 4 to 7 are scaled with the weight (16 times for bit 7) to keep the drive nodes fast, because the integral path dithers the fine LSB at the reference rate.

The varactor (`varactor`) is a pair of sg13_lv_nmos with rfmode=1, 6.5 um by 0.5 um in 8 fingers, gates on the tank and channels on vp. Note that it works in inversion, not in accumulation. The gates sit at the tank common mode (vdd), so vp from 0.3 to 0.9 V moves the channel through its threshold, and a higher vp lowers the capacitance. Because each side swings about 0.7 V, the oscillator sees the cycle average of the C-V curve, which is much flatter than its small-signal slope (see vco-kvp-low.md).

The pair is 100 um by 0.13 um a side. The tail mirror is 80 units of 1 um by 0.25 um against one in the diode. We kept the mirror short and narrow so that its gate node settles quickly after start-up (see vco-tail-drift.md).

## Ports

| subckt | ports |
|---|---|
| vco | outp outn vp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 ibias vdd vss |
| coil | a b ct vss |
| coarse_bank | tp tn c0 c1 c2 c3 c4 vdd vss |
| fine_bank | tp tn f0 f1 f2 f3 f4 f5 f6 f7 vdd vss |
| varactor | tp tn vp vdd vss |

| port of vco | direction | meaning |
|---|---|---|
| outp, outn | out | tank, common mode at vdd, to div2 and mmd_cml |
| vp | in | proportional control, 0.3 to 0.9 V, lock at vdd/2 |
| c0 to c4 | in | coarse code, c0 the LSB, 0 or vdd |
| f0 to f7 | in | fine code, f0 the LSB, 0 or vdd |
| ibias | in | 50 uA sourced by the bias block into an NMOS diode |
| vdd, vss | supply | 1.2 V |

## Results

The figures come from the `vco` bench on the schematic, run with `signoff sim signoff/vestigespur.toml vco --corner CORNER`, with div2 and mmd_cml as the loads. fine_lsb_mhz and kvp_mhz_per_v are taken at coarse 16. ivdd_ma is the vdd current at coarse 16, fine 128, and includes the 50 uA that stands in for the bias block.

| figure | tt | slow | fast |
|---|---|---|---|
| fmin_ghz | 4.014 | 3.974 | 4.049 |
| fmax_ghz | 4.967 | 5.009 | 4.910 |
| band_overlap_mhz | 62.7 | 53.6 | 70.1 |
| fine_span_steps | 3.95 | 3.33 | 4.65 |
| kvp_mhz_per_v | 106.2 | 106.5 | 105.7 |
| fine_lsb_mhz | 0.410 | 0.381 | 0.429 |
| coarse_step_mhz | 27.1 | 30.0 | 24.0 |
| swing_v | 1.255 | 1.154 | 1.326 |
| ivdd_ma | 3.99 | 3.86 | 4.12 |

The coarse steps fall smoothly with the code, from 35 MHz at code 0 to 21 MHz at code 31 at tt. The bands that reach into 4.35 to 4.57 GHz are codes 9 to 20 at tt. Over those bands the fine LSB is at most 0.46 MHz at tt, 0.43 at slow and 0.49 at fast. Above about 4.7 GHz it exceeds 0.5 MHz (0.55 at code 0 at tt), outside the range the loop needs.

The range moves with temperature more than with the capacitor corners. At 125 C the top of the band rises and the bottom falls, and at -40 C both move inward, so the slow corner has the widest range even though its MIM caps are 10% larger.

swing_v is the smallest differential peak swing, which is found at code 31 and fine 255. The largest is about 1.5 V at code 0. At the fast corner each tank node then swings from 0.48 to 1.99 V, well above vdd. We have not assessed the oxide stress of the pair and the switches at these levels.

The start-up loop gain, gm/2 of the pair over the tank conductance at resonance, is 3.17 at slow, 3.87 at tt and 4.46 at fast with every coarse and fine cap on (from an AC run at the DC operating point).

The same bench was also run once in plain ngspice at two crossings, each with the passives against the transistors: ss at -40 C and 1.14 V with bcs passives, and ff at 125 C and 1.14 V with wcs passives.

| figure | ss, -40 C, bcs | ff, 125 C, wcs |
|---|---|---|
| fmin_ghz | 4.161 | 3.877 |
| fmax_ghz | 5.070 | 4.851 |
| band_overlap_mhz | 67.5 | 53.6 |
| fine_span_steps | 4.25 | 3.46 |
| kvp_mhz_per_v | 113.2 | 102.8 |
| fine_lsb_mhz | 0.420 | 0.371 |
| swing_v | 1.295 | 1.150 |
| start-up loop gain | 4.47 | 3.14 |

The vco_drift bench, run in plain ngspice at tt, holds coarse 16 and fine 128 and changes only the temperature.

| figure | value |
|---|---|
| drift_mhz (-40 C less 125 C) | 4.0 |
| drift_fine_lsb | 9.8 |

Note that this run holds ibias at 50 uA, and the coil has no temperature coefficient, so both the bias block's drift and the coil's rising loss when hot are missing from it.

## Size and current

| block | MOS instances | devices counting multipliers | other |
|---|---|---|---|
| vco | 4 | 83 | 3 wire caps |
| coil | 0 | 0 | 2 L, 2 R, 2 C |
| coarse_bank | 15 | 41 | 10 cap_cmim, 10 rppd (62 units each) |
| fine_bank | 32 | 578 | |
| varactor | 2 | 2 | |

The oscillator draws 3.99 mA at tt (4.8 mW), and 3.94 mA of it is the tail.

## Bench

The bench instantiates the vco with div2 and mmd_cml on the tank, each on its own supply and 50 uA bias. mmd_cml is held at divide by 2 (p and modin low). The div2 outputs carry 15 fF each for the lane buffers and the mmd_cml output 20 fF for the next cell. vp is held at vdd/2 through 50 ohm with 0.6 pF.

There is one transient for each coarse code. A 0.8 pC kick across the tank starts it near its final amplitude. The fine code steps from 0 to 128 to 255 at 4.7 and 7.6 ns, and eight periods are measured in a window after each step (from 2.2, 5.1 and 8.0 ns, 2.5 ns long). A last run at coarse 16 and fine 128 steps vp from 0.5 to 0.7 V for Kvp. The time step is at most 4 ps, about 50 a cycle. When any window holds fewer than eight periods (below 3.45 GHz) its measure fails and the bench prints no figures. With trap integration at this step the absolute frequency reads about 0.08% low against a 1 ps step. The offset cancels in every difference. A corner takes about 7.5 minutes, most of it in the two loads.

The vco_drift bench uses the same circuit and runs three transients at coarse 16 with the fine code stepped as above, at the corner temperature, at -40 C and at 125 C. drift_mhz is the fine 128 frequency at -40 C less that at 125 C, and drift_fine_lsb divides it by the LSB of the run at the corner temperature.
