`timescale 1ns / 1ps

// LMS calibration of the DTC gain. Each conversion's deviation from the
// four-code average is multiplied by the residue, less one half, that was
// applied to the feedback edge coinciding with the sampling edge, and the gain
// is stepped against that product. The residue is taken and the gain is
// launched on the falling edge of ref, half a cycle away from the feedback
// edges that coincide with ref in lock. The accumulator keeps its gain across
// relocks, and only a reset or a gain write loads a preset into it.
module lms #(
    parameter logic [13:0] GAIN       = 14'd10752,
    // A step of 2^0 brings a 5% gain error inside 1% within 45 conversions
    // (2.5 us) in the LMS testbench.
    parameter int          STEP_SHIFT = 0,
    parameter logic [13:0] GAIN_MIN   = 14'd6144,
    parameter logic [13:0] GAIN_MAX   = 14'd16383,
    // clamped updates, net of free ones, before the calibration counts as failed
    parameter int          LIMIT_CONVERSIONS = 64
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        sample,
    input  logic [15:0] residue,
    input  logic        code_valid,
    input  logic [5:0]  latest,
    input  logic [7:0]  code_sum,
    input  logic        sum_valid,
    input  logic        enable,
    input  logic        load,
    input  logic [13:0] load_value,
    output logic [13:0] gain,
    output logic        at_limit,
    output logic        failed
);

    // gain with 12 more fraction bits than the 6 that reach the DTC
    localparam int WIDTH = 26;
    localparam logic signed [WIDTH+1:0] LOWER = $signed({2'b00, GAIN_MIN, 12'h000});
    localparam logic signed [WIDTH+1:0] UPPER = $signed({2'b00, GAIN_MAX, 12'hfff});

    // Eight bits of residue are plenty for a gradient and keep the
    // multiplier short enough for one cycle at the slow corner.
    logic [7:0]              residue_taken;
    logic [7:0]              residue_paired;
    logic signed [9:0]       deviation;
    logic signed [8:0]       centred;
    logic signed [18:0]      product;
    logic [1:0]              stage;
    logic [WIDTH-1:0]        accumulator;
    logic signed [WIDTH+1:0] step;
    logic signed [WIDTH+1:0] next;
    logic [$clog2(LIMIT_CONVERSIONS+1)-1:0] limit_count;

    // residue of the feedback edge at the sampling edge
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            residue_taken <= '0;
        else if (sample)
            residue_taken <= residue[15:8];
    end

    // Hold it from the sampling edge until the code completes, because with
    // 8-cycle spacing the next capture comes half a cycle before that.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            residue_paired <= '0;
        else if (sample)
            residue_paired <= residue_taken;
    end

    // deviation in quarter codes, residue in units of 2^-8
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            centred   <= '0;
            deviation <= '0;
            product   <= '0;
            stage     <= '0;
        end else begin
            if (code_valid)
                centred <= $signed({1'b0, residue_paired}) - 9'sd128;
            if (sum_valid)
                deviation <= $signed({2'b00, latest, 2'b00}) - $signed({2'b00, code_sum});
            product <= deviation * centred;
            stage   <= {stage[0], sum_valid};
        end
    end

    // step against the product, clamped
    assign step = ($signed(product) <<< 8) >>> STEP_SHIFT;
    assign next = $signed({2'b00, accumulator}) - step;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= {GAIN, 12'h000};
            at_limit    <= 1'b0;
        end else if (load) begin
            accumulator <= {load_value, 12'h000};
            at_limit    <= 1'b0;
        end else if (stage[1] && enable) begin
            if (next < LOWER) begin
                accumulator <= LOWER[WIDTH-1:0];
                at_limit    <= 1'b1;
            end else if (next > UPPER) begin
                accumulator <= UPPER[WIDTH-1:0];
                at_limit    <= 1'b1;
            end else begin
                accumulator <= next[WIDTH-1:0];
                at_limit    <= 1'b0;
            end
        end
    end

    // Sticky failure once clamped updates outnumber free ones by the limit.
    // Noise lets a gain beyond the clamp step back inside now and then, so a
    // run of consecutive clamped updates would rarely be seen.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            limit_count <= '0;
            failed      <= 1'b0;
        end else if (load) begin
            limit_count <= '0;
            failed      <= 1'b0;
        end else if (stage[1] && enable) begin
            if (next < LOWER || next > UPPER) begin
                if (limit_count != LIMIT_CONVERSIONS)
                    limit_count <= limit_count + 1'b1;
                else
                    failed <= 1'b1;
            end else if (limit_count != 0)
                limit_count <= limit_count - 1'b1;
        end
    end

    // launch toward the feedback domain
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            gain <= GAIN;
        else
            gain <= accumulator[WIDTH-1 -: 14];
    end

endmodule
