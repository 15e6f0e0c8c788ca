`timescale 1ns / 1ps

// Feedback edge count, crossing to the reference domain as a Gray code
module edge_count (
    input  logic        fb,
    input  logic        fb_rst_n,
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    output logic [13:0] count
);

    logic [13:0] binary;
    logic [13:0] gray;
    logic [13:0] gray_meta;
    logic [13:0] gray_sync;

    // fb domain
    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary + 14'd1;
            gray   <= (binary + 14'd1) ^ ((binary + 14'd1) >> 1);
        end
    end

    // two flip-flops into ref, then back to binary
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end
    end

    for (genvar i = 0; i < 14; i++) begin : decode
        assign count[i] = ^gray_sync[13:i];
    end

endmodule
