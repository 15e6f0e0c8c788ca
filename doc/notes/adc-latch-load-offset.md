# ADC: 3 mV offset from the output latch

With the StrongARM outputs driving a NAND latch directly, the comparator copy in the adc bench flipped at +3.3 mV with no mismatch, and every conversion came out 3 codes low.

A NAND gate's input capacitance depends on the state of its other input and of its internal node. The latch loaded the two comparator outputs differently whenever it held a decision, which unbalanced the regeneration.

Each output now drives its own inverter, and a NOR latch follows. The comparator copy then flips at -0.2 mV.

Shown by the adc bench at tt in plain ngspice (offset_mv and the per-conversion codes).
