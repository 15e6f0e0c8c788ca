# ADC: comparator kick turned through the DAC switches

The first DAC used 0.5 um bottom-plate switches. With the held sample 14 mV below the DAC node the converter still decided "above", at every comparison.

When the comparator clock rises, the input pair turns on and pulls both held nodes down by 150 to 170 mV through its gate capacitance. The sampling side sees a plain capacitor to ground, but on the DAC side the bottom plates hang on 1 to 2 kohm switches and move with the kick for the first 50 ps. The DAC node therefore dropped 15 to 20 mV more than the sampled node, right when the comparator integrates. A second run with 1u/2u switches still left an in-situ offset of 3 to 5 mV.

The bottom-plate switches are now 6u wide (about 150 ohm), the tail device was cut from 8u to 3u so the kick edge is slower, and the t1 and th tap capacitors were raised to 3.7 and 0.9 pF so the taps do not bounce. The decisions now follow the held difference to within a fraction of a millivolt.

Shown by the adc bench at tt in plain ngspice, with the held nodes, the DAC taps and the comparator clock written out around each comparison.
