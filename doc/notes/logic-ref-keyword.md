# Logic: the reference clock port cannot be called ref

The first cut of the loop logic named the reference clock port `ref`, as in the block tables. `iverilog -g2012 -s cosim_top rtl/*.sv` stopped with a syntax error at every port list and event control that used it, because `ref` is a SystemVerilog keyword (the pass-by-reference port direction).

The port is now `ref_clk` in every module. The analog netlist keeps the node name `ref`, and `cosim_top` maps it to `din[0]`, so the loop deck sees no change. Escaped identifiers (`\ref `) would also compile, but every instance would have to carry them.
