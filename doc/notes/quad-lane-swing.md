# Lane outputs missing edges on a small div2 swing

In the first full bench run at typical, every edge measure on the lane outputs failed after the third cycle. The div2 outputs swung only 200 mV peak to peak, because the 230 ohm loads did not see the full 1.5 mA steered while the latch gain (gm R of about 1.4) was low. The lane buffer had 1u/2u input inverters and a cross-coupled keeper of half their size between the two sides. On that small input the keeper won often enough to drop edges, and without it the chain still did not reach the rails.

We raised the div2 loads (first to 330 ohm, now 400 ohm), which gives 0.5 to 0.6 V of swing per side, removed the keeper, and doubled the input inverters. The lane outputs then swing rail to rail at all three corners.

The failure showed in a plain ngspice run of the quad bench at typical in the scratch area.
