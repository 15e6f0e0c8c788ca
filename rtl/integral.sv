`timescale 1ns / 1ps

// Integral path into the fine bank. Each conversion adds the deviation of the
// four-conversion average from mid-scale into a clamped accumulator, at 16
// times the gain until the average first leaves the converter's end codes.
// The fine code is the accumulator's integer part, and a first-order dither
// of the fraction toggles its LSB at the reference rate. The sequencer holds
// the accumulator, loads it with the presets and re-arms the fast gear.
module integral #(
    parameter logic [7:0]  FINE     = 8'd128,
    parameter logic [15:0] FRACTION = 16'd0
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [5:0]  code,
    input  logic        code_valid,
    input  logic        hold,
    input  logic        load,
    input  logic        rearm,
    input  logic [7:0]  fine_preset,
    input  logic [15:0] fraction_preset,
    output logic [5:0]  latest,
    output logic [7:0]  code_sum,
    output logic        sum_valid,
    output logic [7:0]  fine,
    output logic [7:0]  fine_whole,
    output logic        acquire
);

    // Two fraction bits more than the 16 below the fine LSB hold the
    // average's quarter codes. The step is shifted up by 9, so the gain is
    // 2^-7 fine LSB per code LSB and conversion, which puts the zero near
    // 80 kHz with a 0.4 MHz fine LSB and 0.55 code LSB per ps. At 2^-6 the
    // damping fell too far in the lowest bands, where Kvp drops faster than
    // the fine LSB.
    localparam int FRACTION_BITS = 18;
    localparam int WIDTH = 8 + FRACTION_BITS;
    localparam logic [WIDTH-1:0] TOP = '1;

    logic [5:0]       history [3];
    logic             primed;
    logic [WIDTH-1:0] accumulator;
    logic [15:0]      dither;

    logic signed [8:0]       deviation;
    logic signed [WIDTH+1:0] step;
    logic                    update;
    logic signed [WIDTH+1:0] sum;
    logic [16:0]             dither_sum;
    logic [8:0]              fine_sum;
    logic                    in_window;

    assign latest = history[0];

    // last four codes and their sum
    // The first conversion after reset or a re-arm fills the whole history,
    // so the average is a real one from the start and the gear can judge it
    // at once.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < 3; i++)
                history[i] <= 6'd32;
            code_sum  <= 8'd128;
            sum_valid <= 1'b0;
            primed    <= 1'b0;
        end else if (rearm) begin
            primed    <= 1'b0;
            sum_valid <= 1'b0;
        end else begin
            if (code_valid && !primed) begin
                for (int i = 0; i < 3; i++)
                    history[i] <= code;
                code_sum <= {code, 2'b00};
                primed   <= 1'b1;
            end else if (code_valid) begin
                history[0] <= code;
                history[1] <= history[0];
                history[2] <= history[1];
                code_sum   <= {2'b00, code} + {2'b00, history[0]}
                            + {2'b00, history[1]} + {2'b00, history[2]};
            end
            sum_valid <= code_valid;
        end
    end

    // integral step, with the acquisition gear
    // The raised gain only serves while the converter is saturated, so an
    // average inside the window takes the normal gain and ends the gear.
    assign deviation = $signed({1'b0, code_sum}) - 9'sd128;
    assign in_window = (code_sum >= 8'd4) && (code_sum <= 8'd251);
    // A high code means a slow oscillator, and a larger fine code adds
    // capacitance, so the step is subtracted.
    assign sum       = $signed({2'b00, accumulator}) - step;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            acquire <= 1'b1;
            step    <= '0;
            update  <= 1'b0;
        end else if (rearm) begin
            acquire <= 1'b1;
            step    <= '0;
            update  <= 1'b0;
        end else begin
            if (sum_valid) begin
                step <= (acquire && !in_window) ? (WIDTH + 2)'(deviation) <<< 14
                                                : (WIDTH + 2)'(deviation) <<< 9;
                if (in_window)
                    acquire <= 1'b0;
            end
            update <= sum_valid;
        end
    end

    // clamped accumulator
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            accumulator <= {FINE, FRACTION, 2'b00};
        else if (load)
            accumulator <= {fine_preset, fraction_preset, 2'b00};
        else if (update && !hold) begin
            if (sum < 0)
                accumulator <= '0;
            else if (sum > $signed({2'b00, TOP}))
                accumulator <= TOP;
            else
                accumulator <= sum[WIDTH-1:0];
        end
    end

    assign fine_whole = accumulator[WIDTH-1 -: 8];

    // first-order dither of the fraction
    assign dither_sum = {1'b0, dither} + {1'b0, accumulator[FRACTION_BITS-1 -: 16]};
    assign fine_sum   = {1'b0, accumulator[WIDTH-1 -: 8]} + {8'd0, dither_sum[16]};

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            dither <= '0;
            fine   <= FINE;
        end else begin
            dither <= dither_sum[15:0];
            fine   <= fine_sum[8] ? 8'hff : fine_sum[7:0];
        end
    end

endmodule
