`timescale 1ns / 1ps

// The loop logic and the behavioural divider in one Icarus process for d_cosim.
//   din[0] vco, din[1] ref, din[2] fb, din[3] cmp, din[4] rst_n
//   dout[7:0] dtc_code, dout[12:8] coarse, dout[20:13] fine, dout[26:21] dac, dout[27] sample,
//   dout[28] hold, dout[29] div
module loop_top #(
    parameter logic [20:0] FCW      = 21'd1946419,
    parameter logic [4:0]  COARSE   = 5'd21,
    parameter logic [7:0]  FINE     = 8'd144,
    parameter logic [15:0] FRACTION = 16'd0,
    parameter logic [13:0] GAIN     = 14'd10805
) (
    input  logic [4:0]  din,
    output logic [29:0] dout
);
    logic [31:0] logic_out;
    logic hold, div;

    cosim_top #(.FCW(FCW), .COARSE(COARSE), .FINE(FINE), .FRACTION(FRACTION), .GAIN(GAIN)) loop_logic (
        .din({din[4], din[3], din[2], din[1]}), .hold(hold), .dout(logic_out));

    loop_divider divider (.vco(din[0]), .p(logic_out[3:0]), .div(div));

    assign dout = {div, hold, logic_out[31:4]};
endmodule
