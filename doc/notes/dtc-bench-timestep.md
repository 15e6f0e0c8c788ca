# DTC bench: time step noise in the code sweep

**What failed.** The first sweep used a 20 ps maximum step. The step from each code to the next read 1.59 ps at code 0 and fell steadily to 1.25 ps by code 8, while a 2 ps step gave a flat 1.36 ps. The delays also sat 4 ps late.

**Cause.** The output edge takes about 30 ps, so a 20 ps step leaves one or two points on it, and the measure interpolates linearly between them.

**Fix.** The bench uses an 8 ps step. Code-to-code steps then scatter by about 0.05 ps (0.02 ps at 5 ps, which costs 40% more time). Tightening trtol with a 25 ps maximum step was faster but left single steps 0.2 ps off.

**Runs.** Plain ngspice in a scratch folder at tt, codes 0 to 10 (and 0 to 8 for the first comparison).
