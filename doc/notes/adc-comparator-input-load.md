# ADC: codes spread out after the comparator pair grew

After the input pair went from 16u/0.4u to 24u/0.5u, the adc bench at tt read 0 for the point 29 mV below vref (3 expected) and 62 for the point 28 mV above (60 expected). The code error rose from 1 to 3 LSB.

The gate capacitance of the pair hangs on both held nodes. On the sampled side it changes nothing, because the sample is a voltage. On the DAC side it divides every step, so a larger pair makes each DAC step smaller and the LSB seen from vp shrank by about 10% (1.109 codes per mV over the window).

The three ladder resistors were lengthened by the same factor (XRL1 to 21.55 um, XRL2 and XRL3 to 5.96 um), which keeps t8 = 8 t1 = 16 th and brings the slope back to one code per mV at tt.

Shown by `signoff sim signoff/vestigespur.toml adc --corner tt`.
