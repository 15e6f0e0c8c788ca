# DTC: INL above 1 ps at the crossings

**What failed.** The code sweep at the two crossings gave an end-point INL of 1.47 ps (ff, bcs passives, 125 C, 1.26 V) and 1.84 ps (ss, wcs passives, -40 C, 1.14 V). The three signoff corners stay between 0.19 and 0.70 ps.

**Cause.** Two smooth errors of opposite sign are balanced only near typical. The pbias kick from the ramp source gives short ramps a little extra current and makes the line sag. The comparator delay grows as the ramp slope falls and makes it bulge. Hot and fast, the comparator is slower and the bulge wins (+1.5 ps near mid-code). Cold and slow, the curve is S-shaped (+0.6 ps near code 32, -1.8 ps near code 160), which points to a third effect at the low codes that we have not yet pinned down.

**Fix.** None yet. Shrinking the ratio of the full-code load to the fixed load would flatten both errors, at the cost of slope and so of jitter.

**Runs.** `signoff sim signoff/vestigespur.toml dtc --corner fast --at temp=125` and `--corner slow --at temp=-40`.
