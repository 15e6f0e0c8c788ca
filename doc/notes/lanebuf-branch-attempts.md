# Lane buffer: attempts kept on branches

The lane buffer in circuits/lanebuf.sp is still the self-biased single-input design, which misses quad_error (3.90 degrees at tt and 4.29 at slow). Two differential designs were built on branches and are not in the tree yet. Their full notes stay with them, and this note keeps the failures and fixes for the tree.

| attempt | failure | cause | fix taken |
|---|---|---|---|
| AC-coupled complementary pair (branch h/quad2) | edges lost at slow, 0.3 V a side | four devices across 1.14 V left the inputs 0.4 to 0.5 V of gate drive, and the self-bias node moved the tails with the input | DC-coupled NMOS pair with its gates on the divider outputs |
| DC-coupled pair, 0.26 um inverters (h/quad2) | 6.5 to 8.7 degrees at slow | no stage reached the rails, so each edge was slow and its threshold error large | inverter and predriver at 0.13 um |
| DC-coupled pair, final of h/quad2 | 3.37 degrees at tt, 3.93 at slow | div2, the pair and the inverter chain each added 1.1 to 1.5 degrees | larger lane on h/quad3 |
| tail doubled alone (h/quad3) | no change | tail node at 0.06 to 0.10 V, so the tail was in triode | dropped |
| inverter and predriver at four times, 600 fF coupling (h/quad3) | slower edges, 12 ns self-bias settling | larger gates loaded node a | dropped |
| predriver NMOS doubled alone (h/quad3) | duty cycle 57.1% at slow | predriver threshold no longer matched the self-biased inverter | dropped |
| 12u pair on a 1.2 mA tail (h/quad3) | fmax 6 GHz at slow, at the row's limit | the pair loaded div2 and cut its swing | pair back to 9u |

The final design of h/quad3 (commit a0f2c35) splits every device on the rising-edge path into more instances, which averages the kit's per-instance length error, and doubles the chain. Its 12-sample runs (`signoff sim signoff/vestigespur.toml quad --corner C -j 2` on that branch, schematic) gave 2.00, 2.22 and 1.89 degrees at tt, slow and fast, with fmax 8, 7 and 8 GHz. It draws 2.7 to 3.1 mA more, and its samples take about four times as long, so it waits until the cycles bench is made cheaper and it has been run in the whole-loop benches.

The quad bench also voids a whole run when a frequency step above the row's 6 GHz fails to measure, because a failed `meas` is an error to the sign-off. With an 8u/0.4u pair the divider passed 7 GHz and failed 8, and no fmax figure came out. That bench fault is not fixed yet.
