# Differential lane buffer without edges at the slow corner

To give the lane buffer common-mode rejection and matching of its own, we replaced the self-biased inverter with a differential first stage on both divider outputs. Each lane coupled i and ib (or q and qb) through 150 fF into a self-biased complementary pair (8u/16u at 0.26 um, both tails driven from the gn side), followed by a second stage, a predriver and the driver, each drawn as four parallel instances. The gates were biased through 20 kohm from 2 ns averages of out and of its complement, which corrected the duty cycle. Each divider output then drove the inp of one lane and the inn of another.

At tt the design worked. `signoff sim signoff/vestigespur.toml quad --corner tt -j 1 --out build/work/quad/final_tt` gave error_deg from 0.34 to 2.80 over 12 mismatch samples (0.44 without mismatch), duty_err_pct from 0.50 to 1.88, fmax_ghz = 8 in every sample and ivdd_ma = 7.65 to 7.69. At the slow corner the same command gave "an edge measure failed at 0.3 V a side" in all of the first ten samples. In sample 1 the first ck0 edge after 10 ns came at 14.1 ns, and ck180 next rose at 20.2 ns, so the lanes toggled only now and then. The cause was not isolated before the deadline. The likely suspects are the self-biased pair at 1.14 V and 125 C, whose tails leave little headroom with the gates at vdd/2, and the small divider swing at 0.3 V a side.

We went back to the self-biased single-input lane buffer, which divides and toggles at slow (error_deg = 0.003 and fmax_ghz = 8 without mismatch). The differential design stays in the branch history for a later attempt, which should start with a slow-corner run without mismatch.
