# Lane buffer: the attempts before the split DC-coupled lane

The lane buffer in circuits/lanebuf.sp is the split DC-coupled design of 'Lane buffer mismatch on the rising-edge path', which meets quad_error. The self-biased single-input lane before it gave 3.90 degrees at tt and 4.29 at slow. The attempts in between were built on branches (h/quad2, h/quad3), whose full notes were merged with the final design. This table keeps their failures and fixes.

| attempt | failure | cause | fix taken |
|---|---|---|---|
| AC-coupled complementary pair (branch h/quad2) | edges lost at slow, 0.3 V a side | four devices across 1.14 V left the inputs 0.4 to 0.5 V of gate drive, and the self-bias node moved the tails with the input | DC-coupled NMOS pair with its gates on the divider outputs |
| DC-coupled pair, 0.26 um inverters (h/quad2) | 6.5 to 8.7 degrees at slow | no stage reached the rails, so each edge was slow and its threshold error large | inverter and predriver at 0.13 um |
| DC-coupled pair, final of h/quad2 | 3.37 degrees at tt, 3.93 at slow | div2, the pair and the inverter chain each added 1.1 to 1.5 degrees | larger lane on h/quad3 |
| tail doubled alone (h/quad3) | no change | tail node at 0.06 to 0.10 V, so the tail was in triode | dropped |
| inverter and predriver at four times, 600 fF coupling (h/quad3) | slower edges, 12 ns self-bias settling | larger gates loaded node a | dropped |
| predriver NMOS doubled alone (h/quad3) | duty cycle 57.1% at slow | predriver threshold no longer matched the self-biased inverter | dropped |
| 12u pair on a 1.2 mA tail (h/quad3) | fmax 6 GHz at slow, at the row's limit | the pair loaded div2 and cut its swing | pair back to 9u |

The final design splits every device on the rising-edge path into more instances, which averages the kit's per-instance length error, and doubles the chain. Its 12-sample runs gave 2.00, 2.22 and 1.89 degrees at tt, slow and fast, with fmax 8, 7 and 8 GHz. It draws 2.7 to 3.1 mA more than the self-biased lane, and a quad sample takes about three and a half CPU minutes against one. The cycles bench was made cheaper before it went in: it starts its pre-runs at the corner's expected fine code, so that the first pre-run usually serves as the one at the preset. With it in the tree, the lock bench at tt (`signoff sim signoff/vestigespur.toml lock --corner tt -j 1`, schematic) locked with no slip, 2.90 ps rms of residual about a mean of 0.23 ps and 21.1 mW, in 37.1 bench minutes and 25.9 CPU minutes with three pre-runs. The cycles bench at slow gave no count error and the right sign, in 18.6 minutes.

The quad bench used to void a whole run when a frequency step above the row's 6 GHz failed to measure, because a failed `meas` is an error to the sign-off. The step's two crossings (ta and tb) are now listed in the bench's may_fail.
