`timescale 1ns / 1ps

// Logic that runs during the loop, started from preset codes
module vestigespur_logic #(
    parameter logic [4:0]  COARSE     = 5'd16,
    parameter logic [7:0]  FINE       = 8'd128,
    parameter logic [15:0] FRACTION   = 16'd0,
    parameter logic [13:0] GAIN       = 14'd10752,
    parameter int          STEP_SHIFT = 0
) (
    input  logic        ref_clk,
    input  logic        fb,
    input  logic        cmp,
    input  logic        rst_n,
    input  logic [20:0] fcw,
    output logic [3:0]  p,
    output logic [7:0]  dtc_code,
    output logic [4:0]  coarse,
    output logic [7:0]  fine,
    output logic [5:0]  dac,
    output logic        sample,
    output logic        hold,
    output logic [13:0] gain,
    output logic [5:0]  code,
    output logic        code_valid,
    output logic        acquire,
    output logic        gain_at_limit
);

    logic        ref_rst_n;
    logic        fb_rst_n;
    logic [15:0] residue;
    logic [15:0] residue_early;
    logic [15:0] residue_previous;
    logic [5:0]  latest;
    logic [7:0]  code_sum;
    logic        sum_valid;

    reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
    reset_sync fb_reset  (.clk(fb),  .rst_n(rst_n), .rst_n_sync(fb_rst_n));

    assign coarse = COARSE;

    // detector hold after reset
    // The detector is released four reference cycles after reset, so that the
    // modulator and the DTC already shape the feedback edges it compares.
    logic [2:0] hold_count;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            hold       <= 1'b1;
            hold_count <= '0;
        end else if (hold_count != 3'd4) begin
            hold_count <= hold_count + 3'd1;
        end else begin
            hold <= 1'b0;
        end
    end

    // feedback domain
    dsm1 modulator (
        .fb(fb), .rst_n(fb_rst_n), .fcw(fcw),
        .p(p), .residue(residue), .residue_early(residue_early),
        .residue_previous(residue_previous)
    );

    dtc_gain #(.GAIN(GAIN)) dtc_scale (
        .fb(fb), .rst_n(fb_rst_n), .gain(gain),
        .residue_early(residue_early), .dtc_code(dtc_code)
    );

    // reference domain
    sar_ctrl converter (
        .ref_clk(ref_clk), .rst_n(ref_rst_n), .cmp(cmp),
        .sample(sample), .dac(dac), .code(code), .code_valid(code_valid)
    );

    integral #(.FINE(FINE), .FRACTION(FRACTION)) integrator (
        .ref_clk(ref_clk), .rst_n(ref_rst_n), .code(code), .code_valid(code_valid),
        .latest(latest), .code_sum(code_sum), .sum_valid(sum_valid),
        .fine(fine), .acquire(acquire)
    );

    lms #(.GAIN(GAIN), .STEP_SHIFT(STEP_SHIFT)) calibration (
        .ref_clk(ref_clk), .rst_n(ref_rst_n), .sample(sample), .residue(residue),
        .code_valid(code_valid), .latest(latest), .code_sum(code_sum),
        .sum_valid(sum_valid), .gain(gain), .at_limit(gain_at_limit)
    );

endmodule
