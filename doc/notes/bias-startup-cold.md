# Bias: start-up device left on at low temperature

Two start-up arrangements failed before the current one.

The first sensed the core with an NMOS whose gate was on ng. In weak inversion ng sits near 0.28 V, below that device's threshold, so the detector never pulled its node down and the injector kept pushing current into the core, which ran at 16 uA with vbg at 1.04 V.

The second compared a PMOS copy of the core current (1x) against a 0.3u/20u pull-down. Below 35 C the pull-down is stronger than the 2.5 uA copy, the detector node fell to 0.5 V and the injector came back on. vbg then showed a kink over temperature, 0.478 V at 20 C rising to 0.538 V at -40 C.

The detector copy is now 4x the core current and the injector is a weak 0.3u/2u PMOS. The detector node stays above 1.17 V from -40 to 125 C, and the supply-ramp start-up in the bias bench passes at all three corners.

Shown by a dc temperature sweep from -40 to 125 C of the bias with diode loads at tt, plain ngspice.
