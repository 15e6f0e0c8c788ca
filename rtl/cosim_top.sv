`timescale 1ns / 1ps

// Wrapper for d_cosim. Bits are listed MSB first in the instance line, so
// the nodes read [rst_n cmp fb ref] [hold sample dac fine coarse dtc_code p].
//
// | port | bits    | signal   |
// |------|---------|----------|
// | din  | 0       | ref      |
// | din  | 1       | fb       |
// | din  | 2       | cmp      |
// | din  | 3       | rst_n    |
// | hold | -       | hold     |
// | dout | 3:0     | p        |
// | dout | 11:4    | dtc_code |
// | dout | 16:12   | coarse   |
// | dout | 24:17   | fine     |
// | dout | 30:25   | dac      |
// | dout | 31      | sample   |
//
// hold is a port of its own because ivlng stalls on an output vector wider
// than 32 bits. Placed ahead of dout, it keeps the node order of a single
// 33-bit vector, and Verilator keeps it too since it sorts ports by width
// class before declaration order.
module cosim_top #(
    parameter logic [20:0] FCW        = 21'd1933312,
    parameter logic [4:0]  COARSE     = 5'd16,
    parameter logic [7:0]  FINE       = 8'd128,
    parameter logic [15:0] FRACTION   = 16'd0,
    parameter logic [13:0] GAIN       = 14'd10752,
    parameter int          STEP_SHIFT = 0
) (
    input  logic [3:0]  din,
    output logic        hold,
    output logic [31:0] dout
);

    logic [3:0]  p;
    logic [7:0]  dtc_code;
    logic [4:0]  coarse;
    logic [7:0]  fine;
    logic [5:0]  dac;
    logic        sample;

    // Presets without band search or relock, and no register writes, so the
    // loop closes from the preset codes four cycles after the reset release.
    vestigespur_logic #(
        .FCW(FCW), .COARSE(COARSE), .FINE(FINE), .FRACTION(FRACTION), .GAIN(GAIN),
        .STEP_SHIFT(STEP_SHIFT), .CONTROL(3'b100)
    ) logic_core (
        .ref_clk(din[0]), .fb(din[1]), .cmp(din[2]), .rst_n(din[3]),
        .fcw(FCW), .reg_we(1'b0), .reg_addr(4'h0), .reg_wdata(16'h0000),
        .p(p), .dtc_code(dtc_code), .coarse(coarse), .fine(fine),
        .dac(dac), .sample(sample), .hold(hold),
        .lock(), .lol(), .cal_status()
    );

    assign dout = {sample, dac, fine, coarse, dtc_code, p};

endmodule
