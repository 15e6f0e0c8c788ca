# Bias start-up check does not see a missing start-up device

A planted fault that removed the beta multiplier's start-up devices (XMS1 to XMS3) left the bias bench passing at tt, slow and fast: the supply ramp of 1 us, and also a 1 ps supply step run with `uic`, both brought every output to its 50 uA. In ngspice the core leaves its zero-current state on its own, so bias.startup_ok cannot catch that slip, and the fault was not entered. A real check needs the zero state forced (the gates of the core held at their off levels and then released), which the bench does not do yet. The fault on a short circuit bench stays on the pending list.
