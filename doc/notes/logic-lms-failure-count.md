# Logic: a gain beyond the clamp never counted as failed

The first cut of the LMS failure flag counted consecutive updates at a clamp and declared a failure after 64 of them. In the sequencer bench the case with a true DTC gain of 270 LSB a period (the clamp is at 256) locked, and the gain sat at 255.98, but the status never left calibrated. The command was:

```
iverilog -g2012 -s sequencer_tb -o build/work/logic/seq.vvp rtl/*.sv tests/logic/sequencer_tb.sv && vvp -n build/work/logic/seq.vvp
```

The cause is the noise on the gradient. With the gain at the clamp, every update whose residue lies near one half, or whose code noise outweighs the 5% error, steps the gain back inside, and that reset the run. A run of 64 clamped updates in a row was then very unlikely.

The counter now goes up on a clamped update and down on a free one, and the failure is declared when it reaches 64. A gain beyond the clamp is pushed against it more often than not, so the count climbs. A gain that can be calibrated stays inside and the count stays near zero. After the change the bench case reaches the failed status, and a gain write clears it.
