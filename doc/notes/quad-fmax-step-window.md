# Every frequency step failed in the first stepped bench

The first version of the stepped fmax measure gave each step 48 input cycles: 8 to settle and 40 (20 output cycles) to judge. At tt without mismatch it printed "divides to 0 Hz" at both swings. The 20th output edge after the settling time came at 18.79 ns, while the 5 GHz step ended at 18.57 ns. The first edge after the settling time can come up to 2 input cycles late, and the divider output also lags the input, so 48 cycles left no room.

Each step now lasts 52 input cycles, and a step whose 20th edge falls outside it fails.

The failure showed in `signoff sim signoff/vestigespur.toml quad --corner tt -j 1 --samples 0 --out build/work/quad`.
