module vestigespur_logic (hold,
    ref_clk,
    sample);
 output hold;
 input ref_clk;
 output sample;

 wire _0001_;
 wire converter_sample;
 wire \converter.sample ;

 sg13g2_dfrbpq_1 \converter.sample$_DFF_PN0_  (.RESET_B(_0001_),
    .D(_0001_),
    .Q(\converter.sample ),
    .CLK(ref_clk));
 sg13g2_xor2_1 _0002_ (.A(\converter.sample ),
    .B(ref_clk),
    .X(hold));
 sg13g2_buf_1 output1 (.A(\converter.sample ),
    .X(converter_sample));
 sg13g2_buf_1 output2 (.A(converter_sample),
    .X(sample));
 sg13g2_tiehi _0003_ (.L_HI(_0001_));
endmodule
