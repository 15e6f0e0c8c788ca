# Pump mismatch from the sink's output resistance

## What failed

The first pump was two plain mirrors, an NMOS sink and a PMOS source at ten times the 50 uA input, with drain switches. Its up/down mismatch at typical went from 2% at vp = 0.3 V to 35% at vp = 0.9 V. Resizing for headroom moved the error to the other end (20% at 0.3 V, 2% at 0.9 V) but never brought it under 3%.

## Cause

The sg13_lv_nmos sink has a large output conductance at every length we tried. With 500 uA mirrored from a diode, its current still rose by about 2% per 100 mV of drain voltage at L = 2 um, and at L = 8 um as well. The PMOS source is flatter, but the two currents move in opposite directions as vp moves, so their errors add. There is no headroom for a cascode with vp at 0.3 V or at 0.9 V.

## Fix

A replica branch at one tenth (sink, source and both switches held on) has its middle node `rep` compared with vp by a small NMOS-input amplifier, which drives the gate `pg` of every PMOS source. The up current then follows the down current at whatever voltage vp sits. The amplifier runs on 1 uA, and the large capacitance on `pg` makes it the dominant pole, so the loop settles in 30 to 40 ns without ringing.

## Run

A DC sweep of vp from 0.3 to 0.9 V on two pump copies, one with only up on and one with only down on, which is the measurement the `pfdcp` bench makes. With the replica loop the worst mismatch is under 0.5% at typical. The slow corner needed more work near 0.9 V (see the headroom note).
