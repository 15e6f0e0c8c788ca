# DTC: switching the comparator off between edges

**What failed.** To bring the supply current towards 0.4 mA we switched the 300 uA comparator tail with reset_ramp, so that it only ran during the ramp (and held the comparator output low while idle). At typical the step from code 0 to 64 came out at 0.78 ps against 1.20 ps near full code, a deviation of about 18 ps from the end-point line.

**Cause.** The comparator then starts together with the ramp. Its tail and input stage settle over the first 100 to 200 ps, which is the whole ramp at low codes.

**Fix.** Reverted. The tail stays on, and the DTC draws about 0.6 mA instead of the 0.4 mA in the plan.

**Runs.** Plain ngspice in a scratch folder at tt, 27 C, 1.2 V, codes 0, 64, 128, 192 and 255.
