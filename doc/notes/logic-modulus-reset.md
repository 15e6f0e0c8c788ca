# Logic: modulus reset value made an asynchronous-load flop

In the first cut of `dsm1` the modulus register `p` was reset to the integer part of `fcw`. The command below mapped its four bits to `$_ALDFF_PN_`, a flip-flop whose asynchronous reset loads a signal rather than a constant. The kit's cell library has no such flip-flop, so synthesis would have had to build one from a set-and-reset flop and gating on its reset path.

```
yosys -p "read_slang rtl/*.sv --top vestigespur_logic; synth -top vestigespur_logic; stat"
```

We now reset `p` to 13 (modulus 29). The first feedback edge after reset release loads the integer part plus carry, so the divider runs at 29 only while the feedback domain is held in reset. The pytest `test_synthesis_has_no_latch` asserts that no latch and no asynchronous-load flop is left.
