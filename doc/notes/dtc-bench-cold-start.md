# DTC bench: no operating point at ss and -40 C

**What failed.** The first run at the slow and cold crossing (ss, wcs passives, -40 C, 1.14 V) stopped before any transient. Gmin and source stepping both failed, and every node came back as NaN. With an ideal source in place of the divider cell the same deck converged.

**Cause.** The TSPC cell leaves its stacked NMOS nodes floating while its clock is low. Cold, the leakage that would tie them down is so small that the matrix is close to singular.

**Fix.** The bench sets `.option rshunt=1e12`, a 1 Tohm shunt on every node, which takes a picoampere at most and moves no delay. The next run converged, but the cell now woke in the other state and gave its first edge one clock later, past the 3.4 ns window of the end codes. The sweep now clocks the cell at 1 GHz, so a late first edge costs only 1 ns.

**Runs.** `signoff sim signoff/vestigespur.toml dtc --corner slow --at temp=-40`, and the same deck as plain ngspice with parts of the bench swapped out.
