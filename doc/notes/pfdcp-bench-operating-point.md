# Bench operating point at the slow corner, cold

The `refbuf` bench failed at the slow process corner at -40 C (a crossing run, `--corner slow --at temp=-40`). The operating point for the noise analysis converged only through the transient fallback, and the one for the transient did not converge at all ("Transient op failed, timestep too small").

The detector loads `ref`, and its two flip-flops hold latches with two stable states each. Gmin and source stepping both failed to pick one at this corner. A run without the detector converged at once.

Both benches now give a node guess (`.nodeset`) that starts the detector cleared, with both Q outputs low and `rstb` high. The crossing run then converges by plain gmin stepping and gives the same delay as without the detector to within 1 ps.

## Converter in the bench

Once the pfdcp bench drove the converter, its dc sweep failed ("Transient op failed, timestep too small"), because the converter's held nodes float when the sampling switch is open and the `.ic` in the subcircuit does not reach a dc analysis. The bench now sets `option rshunt=1e12` at the top of its control block. A 1 Tohm shunt on 100 fF is far slower than any run in the bench, and ref_spur, pump_mismatch and detector_hold stay met.

Shown by `signoff sim signoff/vestigespur.toml pfdcp --corner tt`.
