# Flow: setup miss after global routing that the routed design does not have

In the first run of `flow/run.sh`, the timing repair after global routing stopped with RSZ-0062 (unable to repair all setup violations). It left 3 endpoints failing, the worst at -0.40 ns at the slow corner, all on the gain multiplier in `dtc_gain` (from `modulator.residue_early` to `dtc_scale.product[25]`). The same path had +0.05 ns after clock tree synthesis, with placement parasitics.

The miss comes from the global router's RC estimate, which is pessimistic on this platform. After detailed routing the final report extracts the wires with OpenRCX, and the same path has +0.23 ns of slack at the slow corner with the 5% derate. The flow goes on after RSZ-0062, so no setting was changed for it. The figures that count are the ones that `flow/figures.tcl` reads from `6_final.odb` and `6_final.spef`.

The multiplier is still the slowest path in the block. If a later RTL change eats the margin, the fix belongs in `rtl/dtc_gain.sv` rather than in the flow: split the 14 by 12 product into two partial products of six residue bits each, register them, and add them in the rounding stage. That costs one more feedback cycle of latency, which `dsm1` would have to make up by running its accumulator one more cycle ahead.
