# VCO: bias block noise dominating the tail

With the tail diode fed straight from the PMOS bias node pb, the .noise run at the operating point gave a tail current noise of 2.9 nA/rtHz at 1 MHz with the bias block, against 1.6 nA/rtHz with an ideal 50 uA reference. The bias block and the first mirrors therefore dominated the tail noise at the offsets the loop does not suppress. The RF and tail-gate filter, which sits inside the amplitude loop, has its corner near 50 MHz and could not be made slower without slowing the loop.

The tail path now takes its gate voltage from pb through a 200 kohm rppd and a 2.4 pF cap_cmim (XRPF and XCPF), a 330 kHz corner outside the amplitude loop. MPT and MBT were lengthened to 2 um for flicker. With the bias block the noise is now 1.25 nA/rtHz at 1 MHz, against 1.00 nA/rtHz with the ideal reference, so most of the remainder is the tail path's own flicker.

Shown by a .noise run at tt with outp and outn held at vdd through 0 V sources, reading their summed current (plain ngspice, build/work/vco).
