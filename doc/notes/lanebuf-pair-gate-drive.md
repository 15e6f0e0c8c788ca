# Self-biased pair without gate drive at the slow corner

The differential lane buffer of "Differential lane buffer without edges at the slow corner" lost its edges at slow (1.14 V, 125 C) at 0.3 V a side. We put that lane buffer back in a scratch copy of the tree and ran the quad bench at slow without mismatch, which failed in the same way, so mismatch was not the cause. A plain ngspice run of the generated deck then gave these levels in lane 0 between 8 and 14 ns:

| node | level |
|---|---|
| div2 output i | 0.64 to 1.04 V, average 0.85 V |
| pair gate gn | 0.38 to 0.72 V (0.41 V peak to peak), average 0.56 V |
| NMOS tail source sn | 0.04 to 0.19 V |
| PMOS tail source sp | 1.03 to 1.09 V |
| self-bias node vb | 0.40 to 0.60 V |
| pair output a | from 0.03 V up to only 0.45 to 0.70 V |

The divider gave 15 rising edges in that window and ck0 rose twice (8.70 and 14.55 ns).

The stack of four devices across 1.14 V left each input device with 0.4 to 0.5 V of gate drive, which is close to threshold for the slow devices at 125 C. The tails took most of what was left, and vb, the drain of the gn side that biases both tails, moved with the input, so the tail current fell on every transition. With little gain and little current, a slewed only about 0.5 V in a half period. It crossed the threshold of the next inverter in some cycles and not in others, and the duty loop pulled the gates to wherever a just grazed that threshold. The coupling caps made it worse, because 150 fF into the pair gates passed less of the divider's 0.4 V swing.

We dropped the coupling caps and the complementary pair. The new first stage is an NMOS pair with its gates directly on the div2 outputs, a PMOS mirror load, and a tail mirrored 12:1 from the 50 uA lane bias. The divider's common mode of about vdd minus 0.3 V (0.85 V at slow) gives the pair far more gate drive than vdd/2 did, and 0.4 V a side switches it fully. At slow the tail device is left with little voltage and its current falls, which costs edge speed but not the edges. The pair output drives the self-biased inverter through 150 fF, so the duty cycle is set by that inverter as before. The design is described in "Lane buffer with a DC-coupled input pair".

The failing run was `signoff sim signoff/vestigespur.toml quad --corner slow -j 1 --samples 0 --out build/work/quad2/old_slow`, which printed no fmax_ghz, with the waveforms from a plain ngspice run of its deck.
