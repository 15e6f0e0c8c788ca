# ADC: ladder taps bounced at every bit change

With the new ladder the code at vref read 33, and at tt the step from word 31 to word 32 on the held difference was 0.24 mV instead of about 1 mV. Writing the held nodes and the taps out once a cycle showed t1 moving between 33 and 40 mV and t8 between 285 and 312 mV from one comparison to the next.

There were two causes:

1. Each bit drove its ground switch from an inverter behind d, so for one inverter delay after a rising bit both the tap switch and the ground switch were on and the tap was shorted to ground through three 6u devices. This pulled t8 down by up to 20 mV when the MSB rose.
2. The 6u tap switches kick a few femtocoulombs into the tap at every gate edge. The t8 tap sits on about 6 kohm, so with 3.75 pF it needs about 24 ns to recover, which is several comparisons.

Each bit now drives its tap switch and its ground switch from a cross-coupled NOR pair (kit sg13g2_nor2_1), the same scheme as dg and dgb, so the ground switch is off before the tap switch turns on. The t8 and t1 decoupling went from 50 um to 100 um squares (15 pF each), which cuts the gate kicks by four. The taps now stay within about 2 mV (t1) and 4 mV (t8) over a whole run, and the mid-scale step is 0.8 mV.

Shown by a plain ngspice run of the adc deck that signoff writes (build/work/adc/NAME/spec/adc/tt/run.sp) with its control block replaced by one that prints v(xadc.vs) - v(xadc.vn), v(xadc.t1) and v(xadc.t8) 1.55 ns after every reference edge.
