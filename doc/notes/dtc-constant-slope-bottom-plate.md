# Constant-slope DTC: second attempt, bottom-plate DAC

The second constant-slope DTC is in circuits/dtc_cs.sp (subcircuit `dtc_cs`, same ports as `dtc`). It is not in the loop: the DTC in circuits/dtc.sp is still the first cut, because the new circuit misses its linearity and sequence targets on the schematic at tt.

## How it works

Between edges the ramp is parked on a buffered tap of the bias current through rppd (a source follower whose gate sits one VGS above I times R), and every bottom plate of the 8-bit DAC sits on a local copy of the same tap (`tap_local`, 2.9 pF). At the input edge the park and refresh switches open first. One delay cell later, every bit at 1 pulls its bottom plate from the tap to vss, and a fixed cap pulls its plate from vdd to vss, so the ramp starts below the tap by the code's share of the tap voltage plus a fixed margin. Another delay cell later, a cascoded 450 uA copy of the bias current, which runs into a dump between ramps, is steered onto the ramp. The comparator is the one of the first cut, and the trip level is a small copy of the tap follower at a lower current density, about 15 mV above the tap.

While the ramp runs, the bits at 0 keep their plates on `tap_local`, which is a bare capacitor. The charge that the ramp borrows from it through those plates is back when the ramp returns to the tap level, so the delay is, to first order, the code's capacitance times the tap voltage over the ramp current. The range goes as R times C, and the slope at the trip is the same at every code. The 15 mV between the tap and the trip level leaves a term in the square of the bits at 0, about 1 ps at full scale with 2.9 pF on `tap_local`.

## Results

Scratch runs in plain ngspice at tt, 27 C, 1.2 V, with the bench's bias block and load, input edges every 6.667 ns from a 50 ohm source, and the code changed 3.5 ns after each edge. The sequence was codes 0 four times, 255 and 0 in turn, then 128, 127, 64, 63, 32, 31, 192, 191, 0, 0, 255, 96 and 255.

| step | range, ps | worst deviation from the end-point line, ps | code 0 after 255 against after 0, ps | supply, mA |
|---|---|---|---|---|
| plates lifted from vss to the tap at the edge | 278 | 7.8 | 0.6 | 1.31 |
| plates pulled from the tap to vss, tap switch overlap | 295 | 3.4 | 0.3 | 1.70 |
| ramp parked on the follower, 1 pF local tap | 312 | 5.6 | -0.2 | 1.70 |
| trip level 75 mV above the tap | 365 | 7.8 | 8.5 | 1.60 |
| trip level 15 mV above, slave latch set in the operating point | 348 | 2.7 | 4.2 | 1.68 |
| followers at l = 0.13 um (the circuit in the tree) | 331 | 4.3 | 4.0 | 1.65 |

The deviations come from the sequence runs, so they mix the transfer curve with the memory of the previous code.

The candidate's own bench, `benches/dtc_cs.sp`, is the `dtc` bench with the candidate in place, and a short run of it (two sweep codes and the first five sequence edges) gave 1510.9 ps at code 0 and 1841.4 ps at code 255 from the idle state, 330.5 ps of range, and code 0 after code 255 5.5 ps late against the sweep. The full sweep was not run. The `dtc_jitter` deck, with its source hold moved to `charge_n`, gave 0.33 mV of comparator noise and a slope of 0.85 mV/ps, 0.39 ps from the comparator. Its source figure (0.54 ps) is not usable, because the park switch joins the tap follower to the held ramp in that operating point.

## Failed steps

**Plates lifted at the edge.** In the first version the bits at 0 lifted their plates from vss to the tap at the edge, with the tap follower cut off during the ramp. The bit drivers took 450 ps, so the lift landed after the ramp had started, and after the trip the ramp ran on to 0.72 V with the lifted plates still on the local tap, which rose by 47 mV. The plates' own parasitics also take charge from the bare tap in proportion to the bits at 0, which bends the transfer. Code 127 came out 7.8 ps short of the line. The scheme was turned round, so that the plates sit on the tap between edges and the bits at 1 pull theirs to vss.

**Overlap of the tap and vss switches.** With cross-coupled NORs alone, a tap switch still conducts once the vss switch of the same plate is on, because its source is then at vss and the NOR threshold is well above its VTH. `tap_local` lost about 0.17 fC a unit, 27 mV at code 255. Each NOR now takes the other side's gate through a buffer.

**Slow refill.** With the ramp parked on `tap_local` through a 4 um refresh switch, the parked ramp, at 0.9 V after the trip and the returning margin cap, drained through the switch at about 100 uA, and code 0 came 60 ps late after code 0. The ramp is now parked on the follower itself, the refresh switch is 32 um, and the park and refresh close as soon as the input flip-flop is cleared.

**Trip level far above the tap.** The comparator must be decided between edges, because the model's characterisation sweeps the held ramp in DC and expects the output to turn, and the parked ramp would otherwise sit at the trip level. A trip follower at half the density put the trip level 75 mV above the tap instead of about 20 mV, and the term in the square of the bits at 0 bowed the transfer by about 7 ps. It is now at two thirds of the density, 15 mV above.

**First edge after the operating point.** The first edge of every run came out 70 ps early, because the operating point left the input flip-flop's slave latch (sg13g2_dfrbp_1, nodes net5, net2 and net1) at mid-supply. The benches now set those nodes in their .nodeset.

**Memory of the previous code.** After a code-255 cycle the tap and the parked ramp were still 0.6 mV low at the next edge, and code 0 came 4.2 ps late. The follower, at 600 uA with l = 0.5 um, refilled the plates and the ramp with a time constant of about 1.5 ns. Shortening the followers to l = 0.13 um for more gm left the error at 4.0 ps, so the refill is not the whole of it. At 1 ps/mV of park level, 0.6 mV explains less than a picosecond. The trip node moved by only 0.1 mV. The ramp source's cascode and bias nodes, which the steering kicks for a time that grows with the code, were not probed, and they are the next suspects, as in the first attempt.

## Next steps

- Probe pcas, pbias and the ramp source's cascode node over a 0, 255, 0 sequence, and give pcas its own filter if it carries the memory.
- Move the margin cap's return and the plates' return to before the park closes, so that the follower sees one disturbance per cycle.
- Cancel the term in the square of the bits at 0, for example with a trip level taken from the local tap, or a larger local tap once the refill is fast enough.
- Cut the 1.65 mA: the 600 uA follower and the 450 uA source that runs between ramps are both over the plan's 0.5 mW for the DTC.

## Runs

Scratch decks in build/work/dtc2/scratch, made by a small script from the `dtc` bench's header and cells, run with `taskset -c 5 ngspice -b seq.sp` and read back from `wrdata` files of the ramp, trip, tap, local tap and plate nodes.
