# Logic: Icarus counted each clock edge twice through adc_bridge

In the first d_cosim run of `cosim_top`, the clocks went through an `adc_bridge` with `in_low=0.5 in_high=0.7`. Conversions came 4 or 5 reference cycles apart instead of 8 or 9, and at N = 29.5 the modulus did not alternate. Each crossing took the digital node from 0 through U to 1, and Icarus treats both steps as rising edges, so every clocked block advanced twice per cycle.

The clocks must go through a bridge with a single threshold (`in_low=0.6 in_high=0.6`). With that, `tests/lms/cosim_check.cir` gives the spacings 9, 9, 9, 9 and 8 that the LFSR seed predicts.

The same run showed that d_cosim puts 1 ns between an input event and its outputs unless the model's `delay` is given. The check deck sets 10 ps, near a flip-flop's clock-to-output. A loop deck that leaves the default shifts `sample`, `p` and `dtc_code` by 1 ns.
