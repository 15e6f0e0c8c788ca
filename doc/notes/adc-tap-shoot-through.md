# ADC: ladder taps shorted while the DAC changed state

At the end of tracking the top ladder tap t8 dropped by 8 mV (3%), and it took about 20 ns to recover, which is longer than a whole conversion.

The DAC's track-state lines dg and dgb came from a gate and an inverter behind it. For one gate delay both the tap switch and the ground switch of every bottom plate were on, so each tap was shorted to ground through two NMOS devices.

dg and dgb now come from a cross-coupled NOR pair, which guarantees a gap between them. The tap disturbance at the end of tracking dropped to about 1 mV, which is the charge the newly connected capacitors take.

Shown by a single conversion of the converter with the bias block at tt in plain ngspice, with the taps written out.
