# DTC bench: the sequence run out of step at the slow and cold crossing

**What failed.** At the slow_cold crossing (ss transistors, wcs passives, -40 C, 1.14 V) the dtc bench gave a sequence error of 393.3 ps, about the whole range, and printed the ramp slopes the wrong way round (0.78 mV/ps at code 0, 2.18 mV/ps at code 255). The idle sweep itself gave 392.0 ps of range and 1.84 ps of INL. The run was `nice -n 19 signoff sim signoff/crossings/crossings.toml dtc --corner slow_cold --out build/x_dtc` on 18cac62, schematic, which took about 6 minutes.

**Cause.** The DTC was not at fault. The divider cell that drives it in the bench (mmd_tspc) leaves qb floating while its clock is low, and at ss and -40 C the 1 Tohm shunt of the bench pulls qb to ground against the nodeset. The cell then gives its first rising edge one clock later. In the sweep, clocked at 1 GHz, that only moves the first edge from 0.3 ns to 1.3 ns. In the sequence run the clock period is 3.33 ns, so the input edges came at 3.63, 10.30, 16.96 ns and so on, while the code sources change 3.5 ns after the edges they expect (16.933 ns, 23.600 ns and so on). Every code change therefore landed about 30 ps before an input edge. The DTC took the new code, as it must, because the code only has to be stable from the input edge on. Each edge thus ran the next edge's code and was compared with the sweep at its own. The swapped slopes come from the same shift.

A scratch run of the bench with nine sequence edges showed it directly. Edge 3 (code 0 in the list) gave 1376.8 ps against 1376.6 ps for code 255 from idle, and edge 4 (code 255) gave 988.6 ps.

The same nodeset was not holding at tt either. There qb settled at 0.70 V in the operating point instead of 1.2 V. The first edge still came on time, but from a half-driven output stage, so it crossed mid-supply 60 ps sooner after the clock than the edge of a fully set cell, and the DTC delay at code 0 read 671.2 ps instead of 675.6 ps (scratch runs of the code-0 transient with and without the hold). Every code of the idle sweep was measured from that edge, which put the sweep about 4 ps below steady running at every code. That is most of the "steady offset of running against idle" in the sequence figures of the DTC note.

**Fix (attempt 1, kept).** The bench holds the cell's qb at the supply with `.ic v(xdiv.qb)={vdd}` next to the nodeset, so every transient starts from the state of a running cell. The sequence run now also rejects a run in which any input edge comes later than 1 ns into its reference period, and the bench then prints no figures. The stand-in test of the bench has a case for a divider that wakes one clock late. circuits/dtc.sp is unchanged. The DTC model's characterisation deck (`model_dtc`) and the benches of the constant-slope candidates (`dtc_cs`, `dtc_cs3`) drive their DTC from the same divider cell with the same nodeset and shunt. They were not changed or rerun.

| corner | range, ps | INL, ps | sequence error, ps | slopes at codes 0 and 255, mV/ps | supply, mA |
|---|---|---|---|---|---|
| tt, before | 339.1 | 0.70 | 8.38 | 2.44, 0.94 | 0.614 |
| tt, after | 339.1 | 0.69 | 3.98 | 2.44, 0.94 | 0.614 |
| slow, before | 439.0 | 0.62 | 8.43 | 2.01, 0.75 | 0.571 |
| slow, after | 439.0 | 0.69 | 5.20 | 2.01, 0.75 | 0.571 |
| fast, before | 262.5 | 0.19 | 6.84 | 2.85, 1.16 | 0.655 |
| fast, after | 262.5 | 0.26 | 3.45 | 2.85, 1.16 | 0.655 |
| slow_cold, before | 392.0 | 1.84 | 393.3 | 0.78, 2.18 | 0.467 |
| slow_cold, after | 392.0 | 1.86 | 3.04 | 2.18, 0.78 | 0.539 |
| fast_hot_low, before | 283.9 | 1.12 | 3.7 | | |
| fast_hot_low, after | 284.0 | 1.07 | 2.85 | 2.47, 1.04 | 0.702 |
| slow_bcs, before | 292.4 | 0.59 | 6.9 | | |
| slow_bcs, after | 292.3 | 0.64 | 3.64 | 2.42, 1.02 | 0.641 |
| fast_wcs, before | 403.3 | 0.21 | 8.8 | | |
| fast_wcs, after | 403.4 | 0.21 | 5.41 | 2.30, 0.81 | 0.567 |

The "after" rows come from `nice -n 19 signoff sim signoff/vestigespur.toml dtc --corner tt` (and `slow`, `fast`) and `nice -n 19 signoff sim signoff/crossings/crossings.toml dtc --corner slow_cold` (and the other three crossings), all on the schematic with this change. The "before" rows at the sign-off corners are the figures that the DTC note gave on 18cac62, and those at the crossings other than slow_cold come from note 'Corners: the block benches at the crossings of the ranges', which did not record the slopes or the current. The slow_cold "before" supply current was taken over a period that the shift gave code 0.

With the sweep and the running edges alike, code 0 after code 0 now matches the sweep within 0.5 ps at every corner and crossing but slow_cold, and code 0 after code 255 comes 2.7 to 5.0 ps late, so what is left of the sequence error follows the previous code. At slow_cold code 0 after code 0 comes 1.9 ps early and after code 255 2.5 to 3.0 ps late. The INL moved by up to 0.07 ps (0.62 to 0.69 ps at slow, 0.19 to 0.26 ps at fast, 0.59 to 0.64 ps at slow_bcs), because every code of the sweep now starts from a running edge rather than from a half-set divider cell. The sign-off corners stay under the 1 ps of the dtc_inl row, and the range moved by 0.1 ps at most.

## INL at the crossings

The INL at slow_cold (1.86 ps) and fast_hot_low is not fixed. We split the delay of ten codes (0, 16, 32, 64, 96, 128, 160, 192, 224 and 255) into the time from the input edge to the ramp release, the ramp's own time to the trip level, the comparator's time from the crossing to `compare`, and the output stage's time to `out`. At slow_cold the first two are straight to within 0.05 ps. The comparator takes 255.8 ps at code 0, falls to 251.0 ps at code 192 and rises again to 251.6 ps at code 255, which is -2.0 ps off its end-point line, and the output stage goes from 149.0 to 152.4 ps with a +0.9 ps bow. At tt the comparator grows steadily from 151 to 172 ps, and at fast_hot_low from 135 to 164 ps with a +0.95 ps bulge.

The comparator at slow_cold is short of headroom. Its tail node sits at 0.87 V while the ramp is held at ground and at 1.05 V when the ramp crosses the trip level, which leaves the tail source (XMTL) 0.09 V and puts it in triode. The tail must also climb 180 mV during the ramp, and its charging current grows with the ramp slope, so the comparator is slowest after the shortest ramps. Four changes to the comparator were run on the same ten codes to see which way the INL moves:

| change | worst deviation at slow_cold, ps | at fast_hot_low, ps |
|---|---|---|
| none | +0.61, -1.82 | +1.03 |
| pair bodies to vdd instead of the tail | +1.35, -1.35 | not run |
| tail at 400 uA (XMTL m=8) | -4.01 | +1.02 |
| trip level 10% lower (XRT l=33.75u) | -3.39 | not run |
| 25 uA into each diode load, tail at 250 uA | +0.54, -1.85 | +0.79 |

A comparator with more current or more headroom is faster at slow_cold (221 ps and 204 ps at code 0), but its delay then grows faster than the inverse of the slope and the sag gets deeper. None of the four brings slow_cold under 1 ps, and the two crossings need corrections of opposite sign, so none was kept. The slope at the trip point changes by 2.8 to 1 over the codes in this DTC, and a comparator delay that is not linear in the inverse slope turns straight into INL. The constant-slope DTC (pending as dtc_constant_slope) removes that at its root.

These screens were plain ngspice runs (`nice -n 19 ngspice -b`) of scratch decks in build/scratch, built from the header and cells that `signoff sim` wrote for the slow_cold run, with the model sections, temperature and supply swapped for the other corners and the DTC's netlist edited for each change. Each deck runs the ten codes from the idle state and writes the ramp, trip, tail, comparator and output nodes.

## Other decks with the same divider cell

The model's characterisation deck (benches/model_dtc.sp) and the benches of the constant-slope candidates drive their DTC from the same cell with the same nodeset and shunt, and were neither changed nor rerun. The characterisation deck times each code from the divider's own first edge, so an edge a clock late only moves the start, and a half-set cell should shift every code by the same amount, which leaves the gain and INL that the model takes. That is an expectation from the deck's measure, not a run.
