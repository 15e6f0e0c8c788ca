# ADC: held inputs shifted after each comparison

After each comparison both held nodes settled 2 to 3 mV lower, by different amounts on the two sides, so that the first comparison of a conversion moved the held difference by about 1.2 mV.

Between decisions the StrongARM tail floated and slowly charged through the input pair to the higher input less a threshold. The gate charge of each input device then depended on its own input voltage and on the previous decision, and it returned to the held nodes when the tail was pulled down again.

The tail now has its own precharge device (XM11), so the input pair is fully off between decisions. The held nodes no longer move from one comparison to the next.

Shown by the adc bench at tt in plain ngspice, with the held nodes written out cycle by cycle.
