# Detector reset delay too long

## What failed

The first reset path (NAND of up and dn, three inverters, then the NOR with hold) cleared the flip-flops 206 ps after the later of up and dn rose at typical, against the 150 ps we want.

## Fix

One inverter instead of three gives 162 ps at typical, 222 ps at the slow corner and 121 ps at the fast corner. Both switches are fully on well before the reset arrives, because the switch gates settle within about 100 ps of their 50% point.

## Run

A short transient of the detector driving the pump, with ref and fb from the same edge, measuring from dn at vdd/2 to `rstb` at vdd/2.
