`timescale 1ns / 1ps

// The loop logic and the behavioural blocks in one Icarus simulation, since d_cosim runs one per process.
//   din[0] vco, din[1] ref, din[2] cmp_raw, din[3] rst_n
//   dout[0] fb, dout[1] up, dout[2] dn, dout[3] track, dout[8:4] coarse, dout[16:9] fine, dout[22:17] dac
module behav_top #(
    parameter logic [20:0] FCW = 21'd1946419,
    parameter logic [4:0] COARSE = 5'd16,
    parameter logic [7:0] FINE = 8'd128,
    parameter logic [13:0] GAIN = 14'd10752
) (
    input  logic [3:0]  din,
    output logic [22:0] dout
);
    logic [31:0] logic_out;
    logic [4:0] blocks_out;
    logic fb, cmp;

    cosim_top #(.FCW(FCW), .COARSE(COARSE), .FINE(FINE), .GAIN(GAIN)) loop_logic (
        .din({din[3], cmp, fb, din[1]}), .hold(), .dout(logic_out));

    // blocks: {sample, dtc_code, p, cmp_raw, ref, vco}
    behav_blocks blocks (
        .din({logic_out[31], logic_out[11:4], logic_out[3:0], din[2], din[1], din[0]}), .dout(blocks_out));

    assign fb = blocks_out[0];
    assign cmp = blocks_out[4];
    assign dout = {logic_out[30:25], logic_out[24:17], logic_out[16:12], blocks_out[3:0]};
endmodule
