# mmd_tspc: charge sharing in the first stage

With the first cell fixed, the divider counted 21 instead of 29 at tt, because the last cell (modin tied high) never swallowed. Its waveforms showed the swallow taking effect at the edge and then being undone within the same long clock-high phase. When M fell after that edge, the PMOS stack of the first stage, with the clocked device at the supply end, shared its charge onto qa and lifted it to 0.59 V. The second stage then partly discharged qc, and Q fell before the next clock edge.

The clocked PMOS of both first stages is now next to the output node, so the stack charge stays behind it while clk is high. The same run then gave 29, 30 and 31 for p = 13, 14 and 15.
