`timescale 1ns / 1ps

// DTC code as gain times residue, rounded and saturated, in two stages
module dtc_gain #(
    parameter logic [13:0] GAIN = 14'd10752
) (
    input  logic        fb,
    input  logic        rst_n,
    input  logic [13:0] gain,
    input  logic [15:0] residue_early,
    output logic [7:0]  dtc_code
);

    logic [13:0] gain_sampled;
    logic [25:0] product;
    logic [9:0]  rounded;

    // The gain arrives from the falling edge of ref and is retimed here
    // with no logic in the half-cycle path.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n)
            gain_sampled <= GAIN;
        else
            gain_sampled <= gain;
    end

    // Twelve residue bits leave at most 1/16 LSB of error at the largest
    // gain and keep the multiplier inside one cycle at the slow corner.
    // With 6 fraction bits of gain the product has 18.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n)
            product <= '0;
        else
            product <= gain_sampled * residue_early[15:4];
    end

    assign rounded = {1'b0, product[25:17]} + 10'd1;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n)
            dtc_code <= '0;
        else if (rounded[9])
            dtc_code <= 8'hff;
        else
            dtc_code <= rounded[8:1];
    end

endmodule
