# Bias start-up check did not see a missing start-up device

A planted fault that removed the beta multiplier's start-up devices (XMS1 to XMS3) left the bias bench passing at tt, slow and fast. The bench only ramped the supply from zero in 1 us, and the core left its zero-current state during that ramp, so every output reached its 50 uA with or without the start-up. A 1 ps supply step run with `uic` did the same.

## Cause

The core is a weak-inversion beta multiplier with a mirror ratio of 8, so its zero state is not stable and leakage alone starts the loop. How long that takes depends strongly on temperature. With the core held at zero and released at full supply, a core without its start-up came up in about 0.5 us at 125 C, about 2.6 us after the release at 27 C, and stayed off for more than 8 us at -40 C (fast corner). A working start-up brings the core up within 0.65 us of the release at every corner and temperature.

## Fix

The bench now runs the supply ramp twice at each of three temperatures (the corner's own, -40 C and 125 C). In the second run two small kit devices in the bench (XH1, an NMOS on ng, and XH2, a PMOS on pg) hold the core at zero current through the ramp and let go at 2 us, driven through 1 kohm with 10 ns edges. A run passes when every output except the filtered ib_vco is at 40 uA or more 1.5 us after the release, and every output is between 40 and 60 uA with vbg above 0.2 V at the end of the 20 us run. The deadline and the cold runs are what catch the missing start-up, because the hot runs start on leakage.

With tests/faults/bias_no_startup.patch applied, bias.startup_ok is 0 at tt, slow and fast (two, one and two failed held runs), and it is 1 at every corner without the patch. The patch is entered as a [[fault]] on the row bias_startup, and `signoff run signoff/vestigespur.toml --only faults` showed the row at 0 at all three corners on the patched copy.

Shown by `signoff sim signoff/vestigespur.toml bias --corner CORNER -j 1 --out build/work/bias` for each corner, once with the patch applied to the tree (`patch -p1 < tests/faults/bias_no_startup.patch`) and once after `patch -p1 -R` had removed it.
