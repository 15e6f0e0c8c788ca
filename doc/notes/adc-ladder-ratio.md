# ADC: ladder tap ratio

The first ladder had t8 at 6.8 times t1 instead of 8. The three MSB-group capacitors switch t8 and the three LSB-group capacitors switch t1, so the LSB group was 18% heavy and word 31 landed 1.3 LSB above its threshold. The tap lengths had been estimated from the sheet resistance alone.

XRL1 was lengthened until t8/t1 read 7.96. A static sweep of the DAC (no comparator clock) then gave bit weights of 1.03, 2.05, 4.11, 8.13, 16.2 and 32.3 mV. The ladder length was finally set from the slope of the codes in the adc testbench at tt, which runs the comparator and so includes its effect on the held nodes.

Shown by single conversions with fixed words at tt in plain ngspice, reading the DAC node.
