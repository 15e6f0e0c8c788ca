# quadgen: the first channel put the quadrature lanes 2 degrees late

The first drawn quadgen placed the four lanes in their natural order (ck0, ck90, ck180, ck270) and ran the divider's four outputs on adjacent Metal4 lines across the whole 236 um of the lanes, in the order i, ib, q, qb, at a pitch of 1.6 um. The extracted block, run without mismatch in the quad deck at tt, had a quadrature error of 2.75 degrees, against about 0.01 degrees for the schematic. The spacings at 0.75 V a side were 91.9, 88.5, 92.3 and 87.3 degrees, so ck90 and ck270 were both about 2 degrees late.

The extracted netlist showed why: the lines of ib and q, which are 90 degrees apart, coupled 12.7 fF into each other, and the outer lines i and qb had fewer neighbours than ib and q (total wire load 58.7 to 63.9 fF).

Fix, in two steps, each checked in the extracted netlist:

| channel | wire load of i, ib, q, qb, fF | quad error at tt, deg | fmax at slow, GHz |
|---|---|---|---|
| first: four adjacent lines, whole width | 60.9, 63.8, 63.9, 58.7 | 2.75 | not run |
| vss shield between every line, whole width | 86.2, 86.5, 86.6, 87.0 | 0.11 | 4.8 (fails 6.0) |
| in-phase lanes on the left, quadrature on the right, each line on its own half, shielded | 54.5, 54.9, 54.4, 54.6 | 0.07 | 5.6 (fails 5.9) |
| the same, each line only as long as its taps need (all stretched to the longest), wider gap to the shields | 45.6, 46.1, 45.5, 45.8 | see the README | see the README |

The shields took the cross-coupling out but made the lines slower, so the lanes were regrouped: the two in-phase lanes share only i and ib, the two quadrature lanes only q and qb, and the divider's outputs already leave it in that order (ib, i on its left, q, qb on its right). Both halves share two tracks, each between vss shields.

The quad error figures are from the quad deck in plain ngspice on the extracted netlist, its parallel fingers merged (note 'Extracted quadgen: run time and merged fingers'), at tt without mismatch; the fmax figures from the quad_fmax deck at slow, with steps of 4.8 and 6.0 GHz for the shielded whole-width channel and of 5.0, 5.3, 5.6 and 5.9 GHz for the half-width channel.
