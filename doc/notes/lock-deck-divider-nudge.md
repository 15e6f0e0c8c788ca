# Loop deck at fast: no operating point with the extracted divide-by-2

With quadgen extracted, the first pre-run of the cycles bench at fast stopped before its transient: gmin stepping, true gmin stepping and source stepping all failed, and ngspice reported "Transient op failed, timestep too small". The same deck had converged at tt and slow, and with the schematic quadgen at fast.

The CML divide-by-2 is a loop of two latches with an inversion, and with both clock inputs at the same DC bias its operating point is the symmetric, metastable one with every output pair equal. The first cell of the multi-modulus divider had the same trouble and already had an .ic in benches/lock.sp.

Fix: benches/lock.sp sets both latches too (.ic v(xquad.i)=1.1 v(xquad.ib)=0.8 v(xquad.q)=1.1 v(xquad.qb)=0.8). The failing pre-run deck, run in plain ngspice with and without the line, converged by source stepping with it and failed as before without it. The pre-runs of the cycles bench at fast then converged in a `signoff sim` run, at the preset's whole code (preset 188.3). The quad decks keep their current kick across the master outputs, which serves the same purpose there.
