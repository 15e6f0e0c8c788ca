# mmd_cml: swallow lost in the first cell

After the converter change, the divider at tt and 4.46 GHz counted 20 with p = 13, so the first cell never swallowed. The swallow pair (9 um) sat in series with a 4 um switch gated by x, which left it about as strong as the 3 um data device it had to outvote, and Q fell about 40 ps late instead of staying high. The x path also ran through a kit inverter and NOR after a latch clocked from the converter output, so x arrived only 0.3 input periods before the master opened.

The swallow device and its switch are now 12 um each. The modin latch computes not (modin and p) itself and is clocked from the converter's mirror output and first inverter, so one inverter drives x.
