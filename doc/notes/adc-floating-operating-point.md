# ADC: operating point failed with the switches open

After the output latch was changed, benches that instantiate sar_adc stopped with "Transient op failed, timestep too small".

When the track flip-flop comes up with its output low, both sampling switches are open and the held nodes vs and vn connect only to capacitors and gates. Whether the operating point converged depended on the flip-flop's starting state, and the latch change tipped it over.

The subcircuit now carries `.ic v(vs)={vdd/2} v(vn)={vdd/2}`, which holds both nodes at mid-supply while the transient operating point is found. A .noise or .ac analysis on a deck that contains sar_adc does not use .ic, so the adc bench sets `option rshunt=1e12` before its noise run.

Shown by a short transient of the converter at tt in plain ngspice, with and without the .ic.
