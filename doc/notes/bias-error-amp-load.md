# Bias: error amplifier could not close the V over R loop

The first bias cut gave 179 uA on every output instead of 50 uA, with vr at 1.10 V against a vbg of 0.87 V.

The PMOS mirror load of the error amplifier was 2u/1u. At the 15 uA half-tail it needed 0.78 V of source-gate voltage, so the diode node sat at 0.42 V and pushed the input device on the vr side into triode. The amplifier output then settled where the two halves balanced, far from the loop's operating point. The beta multiplier was also running at 10 uA instead of the intended 2 to 3 uA because R1 had been drawn at 21 kohm.

The loads were widened to 8u/1u, the core NMOS to 20u/1u with R1 at about 30 kohm, and the input pair to 10u/1u. After that vr follows vbg within 5 mV at every corner.

Shown by an operating point of circuits/bias.sp with ten NMOS diode loads at tt, plain ngspice.
