# Lane buffer feedback resistor narrower than the kit allows

The self-biased inverter of the lane buffer had its feedback resistor drawn in the schematic as an rppd of 0.4 um by 15.5 um. The first try at drawing the lane buffer stopped there: the kit's narrowest rppd is 0.5 um (DRC rule Rppd.a), and its PCell, given 0.4 um, draws a broken device with a 0.5 um body and 0.4 um heads. LVS then reported 0.4 by 15.5 um in the schematic against 0.45 by 15.55 um in the layout, so LVS does compare rppd sizes.

The schematic had never been checked against the kit's layout rules, because nothing was drawn until the quadgen layout.

Fix: the resistor is now 0.5 um by 19.3 um. An operating-point run of both sizes in plain ngspice with the kit's typical resistor models gave 9.96 kohm for the old size and 9.94 kohm for the new one, so the 3 ns time constant with the 294 fF coupling cap is kept. Every other size of the lane buffer was then checked against the PCells' minimum sizes and finger grid (finger widths of 4, 1.5, 3, 1.3 and 1.25 um, all on the 10 nm grid and above 0.3 um).
