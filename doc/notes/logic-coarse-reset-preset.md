# Logic: coarse code reset to a register made an asynchronous-load flop

In the first cut of the sequencer the coarse code was reset to the coarse preset register. The synthesis check mapped its five bits to `$_ALDFF_`, a flip-flop whose asynchronous reset loads a signal, which the kit's library does not have. It showed in the pytest `test_synthesis_has_no_latch` and in:

```
yosys -p "read_slang rtl/dsm1.sv rtl/dtc_gain.sv rtl/edge_count.sv rtl/integral.sv rtl/lms.sv rtl/lock_detect.sv rtl/regs.sv rtl/reset_sync.sv rtl/sar_ctrl.sv rtl/sequencer.sv rtl/vestigespur_logic.sv --top vestigespur_logic; synth -top vestigespur_logic; select -list t:\$_ALDFF*"
```

The coarse code now resets to the COARSE parameter, the same value that the preset register resets to, and takes the register's value when the loop is closed without a search. The modulator's word register and the word launched toward it reset to the FCW parameter for the same reason. In the d_cosim wrapper FCW is the word itself, so the first feedback cycles after reset run at the right word, as they did before the word was retimed.
