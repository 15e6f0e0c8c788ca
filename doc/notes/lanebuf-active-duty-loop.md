# Active duty loop in the lane buffer

The passive duty loop of the differential lane buffer (see "Differential lane buffer without edges at the slow corner") had a loop gain of about one, because the full output swing of a duty error is compared with an input slope of about 14 mV/ps at the gates. With 3 seeds at tt it left the lane duty cycles between 48.8 and 50.6%, and each percent of duty moves a rising edge by 1.8 degrees.

We tried two ways of adding gain. A five-transistor amplifier on the ib_lane bias compared the averages of out and d and drove gn through 2.5 kohm, with 490 fF on its output as the dominant pole. A pair of long inverters did the same, one on each average, into 380 fF each. In both, the bench at tt and 0.3 V a side lost lane edges for all three seeds ("an edge measure failed"). With the amplifier, a run without mismatch showed the average of out moving between 0.34 and 0.85 V from one output cycle to the next, so the lanes were no longer toggling regularly. The 0.5 ns average that kept the loop stable on paper let about 130 mV of ripple into the amplifier.

We went back to the passive loop with 20 kohm and 96 fF. An active loop needs a filter with more than one pole ahead of the amplifier and a settling time that fits the bench, and it is left for a later step.

The runs were plain ngspice runs of the bench deck at tt in build/work/quad.
