# Logic: d_cosim stalls on an output vector wider than 32 bits

The first `cosim_top` had a single 33-bit output vector. Under ngspice 45 with `simulation="ivlng"`, a 30 ns transient made no progress in 120 s of CPU time. A wrapper that only passes its input through showed the same behaviour, and the width decided it:

| output vector | 30 ns transient |
|---|---|
| 31 bits | finishes in under a second |
| 32 bits | finishes in under a second |
| 33 bits | no progress after 30 s, stopped |
| two vectors, 17 and 16 bits | finishes in under a second |

`hold` is now a port of its own, declared ahead of `dout[31:0]`. The instance line lists the nodes in the same order as it would for one 33-bit vector, `[hold sample dac ... p0]`. Verilator keeps this order as well, because it sorts ports by width class (up to 8, 16, 32 and 64 bits) and then by declaration, and a one-bit port ahead of a 32-bit one keeps its place.

`tests/lms/cosim_check.cir` runs the wrapper through d_cosim, and `test_cosim_wrapper_runs_in_ngspice` checks it.
