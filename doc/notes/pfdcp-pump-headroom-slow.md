# Pump up current near 0.9 V at the slow corner

## What failed

The replica loop ran out of range at the slow corner (1.14 V, 125 C) with vp near 0.9 V, twice.

1. With a PMOS source of 100 um by 0.5 um, the mismatch was 4.4% at vp = 0.8 V and 15.7% at 0.9 V, the up current being low. Typical and fast stayed under 1%.
2. After the source was made 250 um by 0.3 um and the NMOS sink was shortened to 0.5 um (see the ripple note), the first `pfdcp` run at the slow corner gave 17.7% at 0.9 V, now with the up current high.

## Cause

At vp = 0.9 V the PMOS source has only 0.24 V across itself and its switch, so it needs a low `pg`. The amplifier's output cannot go below its own tail node, which sits one NMOS gate voltage under vp. In the first case the tail was at 0.50 V and `pg` needed to be lower.

In the second case the amplifier's diode load (1 um by 2 um) needed 0.52 V of gate drive, which put its drain `da` at the tail voltage. XA1 went into triode, the amplifier lost its gain, and the replica node rose 80 mV above vp.

## Fix

The diode loads are now 4 um by 1 um, which lifts `da` well above the tail. The PMOS source is 350 um by 0.3 um and both switches are 40 um, so the source carries 500 uA with `pg` above the tail up to vp = 0.9 V. The shorter device has a worse output resistance, which the replica loop corrects. The dn driver and the balancing cap on `ns` were retuned for the larger switches.

## Run

A DC sweep of vp from 0.3 to 0.95 V on an up-only and a down-only pump copy at each corner, the same measurement as in the `pfdcp` bench. The worst mismatch from 0.3 to 0.9 V is now 0.4% at typical, 1.6% at slow (at 0.9 V) and 0.5% at fast. At slow it reaches 5% at 0.95 V.
