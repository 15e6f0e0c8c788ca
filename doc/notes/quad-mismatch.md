# Quadrature error over 3 degrees in the mismatch run

The first complete design had tail-less clock pairs (24u/0.13u) in div2 and a lane buffer of a self-biased 2u/4u inverter, a 3u/6u stage and a 12u/18u driver, all at 0.13 um. `signoff sim signoff/vestigespur.toml quad --corner tt` gave error_deg from 0.96 to 4.55 over the 12 samples, with 3 above 3 degrees.

We split the error by turning off mismatch (mm_ok=0) on groups of devices in plain ngspice runs with the kit's mismatch libraries and the same seeds. In div2 the clock devices dominated (0.6 to 0.85 degrees alone), because without a shared tail each clock device switches its latch on its own threshold. In the lane buffer the first inverter dominated (1.3 to 2.8 degrees). Its self-bias holds the input at the average of its output, not at its trip point, so only about half of its offset cancels, and the input crosses at only about 2.4 mV/ps. The driver came next, mostly from the 2 nm length mismatch that the kit draws once per instance.

The fixes went in three rounds, each checked with 12 samples:

| change | tt | slow | fast |
|---|---|---|---|
| first design | 0.96 to 4.55 | | |
| 80 ohm shared tail and 36u/0.2u clock devices in div2; lane stages 1 and 2 at 4u/8u, 0.26 um, plus a predriver | 0.59 to 2.85 | 0.86 to 3.69 | 0.52 to 2.56 |
| lane stages 1 and 2 at 8u/16u, driver as two instances | | 0.65 to 3.65 | |
| inn dummy removed (see quad-fmax-lane-load.md) | see quad-design.md | | |

The second stage is a copy of the first (same length and ratio) so that its threshold sits where the first stage is biased.
