# Constant-slope DTC: third attempt, a steered ramp current parked on rppd

The third constant-slope DTC is in circuits/dtc_cs3.sp (subcircuit `dtc`, the same ports as the first cut, so it can replace circuits/dtc.sp unchanged). It is not in the loop. It cuts the error of a run of edges against the idle sweep from 8.4 ps to 1.6 ps at tt (3.8 ps at slow), but its INL is 3.5 to 6.9 ps, it draws 0.76 to 0.89 mA, and its jitter estimate is no better than the first cut's. The analysis at the end explains why the 0.2 ps row is out of reach on this supply at the DTC's power.

## How it works

The ramp current is built from 271 equal units of about 1.28 uA (a PMOS unit of 0.5 um by 1 um, mirrored from 39 units that carry the bias block's 50 uA). A base of 16 units and eight binary branches (1 to 128 units) each have a cascode and three steering switches: one to the ramp, one to the park node and one to a dump at vss.

Between edges the ramp is connected to the park node through an NMOS switch, and the park node has a fixed rppd resistor (about 890 ohm) to vss. The base and every branch whose bit is 0 feed the park node, and the branches whose bit is 1 go to the dump. The ramp therefore waits at

    V_park = R_park x I_unit x (16 + 255 - code)

which is 0.31 V at code 0 and 0.02 V at code 255. No charge is shared with any plate. The park node is a resistor carrying the DAC's own current, so its time constant is about V_park(0) over the ramp slope, near 0.4 ns with the park node's own drains, and a change of code 3.5 ns after an edge settles in about eight time constants before the next edge.

At the input edge the park switch opens and every branch, wherever it was waiting, moves to the ramp, so the ramp always charges with the full 347 uA into a fixed load. The switching that the ramp sees is the same at every code. Only the start level depends on the code. The trip level is 39 units through rppd (about 0.44 V), filtered by 9.5 pF. The range is 255 units times R_park times the ramp load over the full current, so it goes as R times C, and the trip level goes as I times R.

The comparator is the first cut's (PMOS pair of 40 um with diode loads, then a mirror stage), with its 150 uA tail on a bias of its own. The ramp crosses the trip level at the same voltage and slope for every code, so the comparator's delay is a constant. When the comparator fires, a NOR of the comparator and the input flip-flop's inverted output returns the branches to the park node or the dump and closes the park switch, and the output resets the flip-flop as in the first cut.

| quantity | value at tt |
|---|---|
| unit current | 1.28 uA |
| ramp current | 347 uA |
| park resistor | 893 ohm |
| park level, code 0 to 255 | 0.31 V to 0.02 V |
| trip level | 0.44 V |
| ramp load | about 0.39 pF, with a 13 um square cap_cmim |
| slope at the trip | 0.88 mV/ps |
| instances | 74 devices and 33 standard cells (132 transistors), against 36 and 7 (49) in the first cut |

The node `ramp` is the ramp, and `reset_ramp` is low while the ramp charges, as in the first cut, so the `dtc_jitter` deck's holds and the model's characterisation probe the same nodes.

## Results

Schematic, plain ngspice on the candidate's own benches, which are the `dtc` and `dtc_jitter` decks with the candidate included.

| corner | range_ps | lsb_ps | inl_ps | dnl_lsb | delay0_ps | alternating and random error, ps | slope at codes 0 and 255, mV/ps | ivdd_ma | jitter_ps (comparator, source, kT/C) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.2 V | 310.7 | 1.219 | 83.6 printed, 5.05 with code 21 rerun | 0.55 with code 21 rerun | 946 | 1.51 and 1.59 | 1.16 and 0.88 | 0.824 | 0.59 (0.41, 0.39, 0.17) |
| slow: ss, wcs passives, 125 C, 1.14 V | 360.2 | 1.412 | 6.88 | 0.61 | 1264 | 3.83 and 3.63 | 0.94 and 0.73 | 0.758 | 0.80 (0.59, 0.50, 0.19) |
| fast: ff, bcs passives, -40 C, 1.26 V | 265.9 | 1.043 | 3.50 | 0.57 | 731 | 1.46 and 1.71 | 1.38 and 1.03 | 0.894 | 0.46 (0.32, 0.31, 0.15) |

The first cut gives 339.1 ps, 0.70 ps of INL, 8.37 and 8.38 ps of sequence error and 0.58 ps of jitter at tt on the same benches.

In the tt run the operating point of code 21 left the input flip-flop's slave latch at mid-supply, although the bench sets it in its .nodeset, and that code's edge came 84 ps early, which the printed INL and DNL carry. The bench now also holds the latch with an .ic for the operating point. Rerun alone with that deck, code 21 gives 970.3 ps, between codes 20 and 22, and codes 0, 20, 22, 67, 188 and 255 give the same delays as in the sweep, so the tt row also gives the INL and DNL with that one delay replaced. The slow run was made before the .ic was added and has no such outlier, and the fast run was made with it.

Each deck is the bench preceded by the corner's `.lib` lines, `.temp` and `.param vdd` as signoff writes them and `.include` lines for the kit's standard cells, circuits/bias.sp, circuits/mmd_tspc.sp and the candidate, and was run with `taskset -c 4 ngspice -b`. A full `dtc` sweep of the candidate took 24 minutes at tt against 7 for the first cut.

The error under alternating and random codes falls from 8.4 ps to 1.6 ps at tt, and most of what is left is a gain change between running and idle, not the previous code (see Open faults). The slope at the trip is not quite constant. At code 0 the ramp crosses the trip at 1.16 mV/ps against 0.88 at code 255, because its crossing falls inside the start transient described under Open faults. That is the same transient that gives the INL bow.

## Failed steps

**Code-selected trip level.** The first version reset the ramp to vss and let a current DAC into rppd set the trip level. The comparator then works over the whole code span of common mode. With the first cut's diode loads its input pair went into triode below about 0.15 V, and its delay still changed from 331 ps to 437 ps over the codes after the loads were widened. The pair's tail follows the ramp until the crossing and pulled the fast trip node up by 13 to 44 mV, depending on how far the ramp had to rise. The idea was dropped for a fixed trip level and a code-set start level.

**Park follower.** The next version parked the ramp with an NMOS source follower whose gate was set by a current DAC into rppd through a replica diode at 5 uA. The ramp lifted the follower's gate through its gate-source capacitance, and the replica could slew that gate at only about 0.1 V/ns, so after a code change the park level crept for more than 3 ns and code 0 after code 255 came 26 ps late. The follower's sink on the ramp also bent the slope through its drain dependence. Making the ramp current itself the DAC removed the follower, the replica and the sink.

**Tail on the ramp source's bias.** With the comparator tail on the same gate line as the ramp units, the tail's drain follows the ramp, and the line moved in every cycle by an amount that depended on the code. The slope at the trip fell from 1.82 mV/ps at code 0 to 1.35 at code 255. With the tail on a reference and filter of its own the spread went down to 1.39 to 1.33.

**Only the bits at 1 switching at the edge.** At first only the branches whose bit is 1 moved from the dump to the ramp at the edge. Their gates pulled the ramp below vss (to -0.1 V at code 255), and the extra current of their switching nodes depended on the code. Every branch now moves at every edge, from the park node or the dump.

**Park time constant.** With each branch drawn as many unit switches, the park node carried about 0.2 pF of drains and a 1.4 kohm resistor, and its time constant was about 0.6 ns. Code 0 after code 255 came 4.4 ps late and code 255 after code 0 came 4.6 ps early. The switches and cascodes became single fingered devices, the unit current went from 0.82 to 1.28 uA and the park resistor from 1.43 kohm to 893 ohm.

**Higher trip level.** Raising the trip level from 0.44 V to 0.48 V moves every crossing further from the start and cut the INL bow from 5 ps to 3 ps, but the ramp then overshoots to 0.8 V before the branches leave it, beyond the cascodes' headroom, and code 255 came 4 ps early in the sequence run. The trip level went back to 0.44 V.

## Open faults

**INL bow.** The sweep bends by about 5 ps near mid-code (the end-point line sags). When the branches move at the edge, the gates of the ramp switches fall and those of the park and dump switches rise one gate later, and each branch's switching node settles through its own unit current, which we estimate at 100 to 150 ps. The ramp charges about a third faster for the first 200 ps than later, and the low codes cross the trip inside that window. Matching the timing of the two gate edges, or holding the ramp for about 100 ps after the branches move, are the fixes to try next.

**Running against idle.** In the sequence run, low codes come about 1.5 ps late and code 255 about 0.8 ps early against the idle sweep, a gain change of about 0.7%. The trip node follows the park level by about 0.5 mV (the pair's tail moves with the park level and couples into the trip node through the pair's overlap capacitance), and the cascode bias moves by 0.4 mV with the code. Neither was removed.

**Supply current.** About 0.8 mA: 347 uA of ramp current that never stops, 150 uA in the comparator tail, 50 uA each in the trip copy and the unit reference, 25 uA for the tail reference.

**Operating point.** With the input flip-flop set, the stop loop (comparator, NOR, steering) can hold the ramp at the trip level as a DC solution. The candidate's bench sets the ramp control idle in its .nodeset. The loop decks and the model's characterisation deck would need the same before a swap, or the loop needs a state that DC cannot hold.

## Can the jitter row be met?

The `dtc_jitter` deck adds three terms at code 255: the comparator's input noise over the slope at the trip, the ramp source's white current noise integrated over a ramp from vss to the trip level, and the kT/C of the ramp load. With a ramp current I, a trip level V_trip, a slope S and a load C = I/S:

| term | expression | candidate at tt |
|---|---|---|
| comparator | v_n / S | 0.36 mV over 0.88 mV/ps, 0.41 ps |
| ramp source | sqrt(4 k T gamma / (V_ov I) x V_trip / S) | 0.39 ps at 347 uA |
| reset or park, kT/C | sqrt(2 k T / (I S)) | 0.17 ps |

**Slope against headroom.** The slope at the trip is the code span in volts over the range in time. The range must be 230 ps at the fast corner, and the first cut's range is 23% shorter there than at tt, so tt needs about 300 ps and the slow corner gives about 400. The code span sits between the comparator's common mode (a PMOS pair with its tail needs the trip level below about 0.5 V at 1.14 V) and vss, less an offset of about 0.1 V for the first crossing. The ramp itself must stay under about 0.65 V, where the cascoded source runs out of headroom. So the span is at most about 0.35 V, and the slope is at most about 1.2 mV/ps at tt and 0.9 mV/ps at slow. The first cut reaches 2.4 mV/ps only at code 0, where its load is small. At code 255 it has 0.94.

**What 0.2 ps costs.** For a total of 0.2 ps each of the three terms must be about 0.115 ps. The source and kT/C terms fall as one over the square root of the ramp current at a fixed slope, and the comparator's thermal noise as one over the square root of its tail current if its devices grow with it. From the candidate's own figures, 0.115 ps needs a ramp current of about 0.35 mA x (0.39/0.115)^2, about 4 mA, and a comparator tail of about 0.15 mA x (0.41/0.115)^2, about 1.9 mA, at tt. At the slow corner the slope is 17% lower and kT is 33% higher, so the currents roughly double. The plan gives the DTC 0.5 mW, about 0.42 mA.

A ramp current that only runs during the ramp would cost a tenth of that on average, but it must then start and stop. That is what the first cut does, and the kicks on its bias are the first suspect for its 4 ps offset between running and idle and its memory of the previous code. The candidate keeps its current running for that reason.

So the row at 0.2 ps rms, as the deck estimates it at code 255, is not within reach on this process at 1.14 V and the DTC's power. Even with 1 mA of ramp current the candidate would give about 0.48 ps at tt, because its comparator term stays at 0.41 ps. The first cut's 0.58 ps at tt (0.82 at slow, 0.43 at fast) is the best figure in the tree.

## Runs

Scratch decks in build/work/dtc3/scratch were built by a small script from the corner's model libraries, the kit's standard cells, circuits/bias.sp, circuits/mmd_tspc.sp and the candidate, followed by the body of the bench. The design steps used shortened sweeps (20 codes and the bench's sequence run) with `taskset -c 4 ngspice -b`. The candidate's benches are benches/dtc_cs3.sp and benches/dtc_cs3_jitter.sp.
