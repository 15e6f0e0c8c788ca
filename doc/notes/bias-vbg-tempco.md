# Bias: vbg drifted with temperature

With the reference diode MN3 at 2u/2u (moderate inversion) and R2 at 32 kohm, vbg rose from 0.518 V at -40 C to 0.626 V at 125 C. The diode's VGS had too little negative slope to cancel the PTAT drop on R2.

MN3 was changed to 20u/1u so that it runs in weak inversion at 5 uA, where its VGS falls by about 0.6 mV/K, and R2 was set to about 34 kohm. vbg is now 0.402 V at -40 C and 0.396 V at 125 C at tt. The price is a lower vbg, about 0.40 V, which still leaves the error amplifier's NMOS pair in saturation at the fast corner.

Shown by a dc temperature sweep of the bias at tt, ss and ff, plain ngspice.
