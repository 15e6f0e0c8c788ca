# Flow: one Metal2 spacing error that the router did not count

With the sequencer, lock detection and registers added, `bash flow/run.sh` printed `route_violations = 1`. The detailed router had finished with no violations, but the final check (drt::check_drc in flow/figures.tcl) found one Metal2 spacing error on a single net:

| item | value |
|---|---|
| violation | Metal Spacing, Metal2, one net (`_3812_`, the A2 input of a sg13g2_a221oi_1) |
| place | 104.835 to 105.035 um by 292.465 to 292.595 um |
| present | already in 5_2_route.odb, before the filler cells |

The error box lies between two vias of the same net on neighbouring tracks 0.42 um apart, which points to the gap between their Metal2 enclosures. We did not look further into why the router's own count leaves it out. It depends on where the cells land: an earlier run of the same flow, on an earlier version of this logic, had none.

We lowered PLACE_DENSITY from 0.60 to 0.58 in flow/config.mk. The next run of `bash flow/run.sh` gave `route_violations = 0`, `setup_slack_ns = 0.066` and `hold_slack_ns = 0.047`. The same kind of error can come back after any change to the logic, so route_violations must be read on each run and not assumed from the router's log.
