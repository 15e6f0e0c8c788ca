# mmd_cml: cross-coupled pair too weak to hold

With the tail-less latch in place, the cell still did not toggle. A scratch run with a pulsed clock and an initial 250 mV imbalance on the master showed the imbalance decaying to zero in the hold phase, so the cross-coupled loop gain was below one. A separate run of a 2 um cross pair on an ideal 250 uA source with 1.4 kohm loads reached only 200 of its 350 mV swing. At 4 um it switched fully.

The latches now use 4 um cross pairs and 3 um data pairs. The cell then divided by 2 and 3 at 5.5 GHz at tt, slow and fast in the single-cell scratch bench.
