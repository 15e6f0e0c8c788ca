# Control ripple in lock

## What failed

The first lock run of the detector and pump on the proportional RC showed 220 mV peak to peak on vp, with vp sitting 80 mV away from vdd/2.

## Causes and fixes

Four things added up. We list them in the order we found them.

1. The bench lined fb up with ref on the first reference edge. The reference buffer's coupling cap (19 ns with its bias resistor) had not settled, so fb arrived 90 ps early in the measured cycles. The reference source now sits at vdd/2 for the operating point, which leaves the coupling cap charged as in steady state, and the alignment uses the second edge. The residual error is under 10 ps.
2. The drain of each switched source swings by about 0.4 V at every pulse. Through the gate overlap and the change of channel charge this lifted `ibias` by 40 mV and pulled `pg` down by 22 mV, so both currents grew during the pulse and did not cancel. The NMOS sink was shortened to 0.5 um (a quarter of the gate area), and MOS capacitors of about 11 pF were added on `ibias` and on `pg`, beside the 3.75 pF cap_cmim on each.
3. The down switch turned on 45 ps ahead of the up switch. The PMOS gate drive comes one gate later out of the flip-flop and carries the larger load. A buffer on the down side overshot by 36 ps, so dn is now driven by a hand-sized inverter that puts both edges within 10 ps at every corner (2.2 um and 1.2 um after the switches grew to 40 um).
4. At turn-on the source node `ps` (350 um of PMOS drain) returns more charge to vp than the sink node `ns` draws from it. A 216 fF cap on `ns` balances the two.

## Result

At typical the 150 MHz component of vp is 1.7 mV, which with the measured Kvp gives a reference spur of -70 dBc. The peak-to-peak ripple is 59 mV, made of sub-nanosecond spikes at the switch edges that carry little energy at 150 MHz.

## Run

The `pfdcp` bench at typical (the lock run with the running tank).
