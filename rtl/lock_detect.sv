`timescale 1ns / 1ps

// Lock and loss-of-lock from the running average of four converter codes, the
// average that drives the integral path. Lock is declared after a run of
// averages inside the window, and lost after a run outside a wider window,
// when the undithered fine code comes near an end, or when the feedback-domain
// watchdog sees no reference. The sequencer arms the detector and clears it on
// its own changes.
module lock_detect #(
    // 16 codes is about 29 ps at 0.55 codes a picosecond
    parameter logic [5:0] WINDOW        = 6'd16,
    // 24 codes (about 44 ps) is beyond the residue error that the average
    // keeps while the LMS converges from the reset gain, and short of the
    // converter's ends, where a loop that slips cycles sits.
    parameter logic [5:0] LOSS_WINDOW   = 6'd24,
    parameter int         LOCK_COUNT    = 16,
    parameter int         UNLOCK_COUNT  = 8,
    parameter logic [7:0] END_MARGIN    = 8'd4,
    parameter int         WATCHDOG      = 64
) (
    input  logic       ref_clk,
    input  logic       ref_rst_n,
    input  logic       fb,
    input  logic       fb_rst_n,
    input  logic       arm,
    input  logic       clear,
    input  logic [7:0] code_sum,
    input  logic       sum_valid,
    input  logic [7:0] fine_whole,
    output logic       locked,
    output logic       lost,
    output logic       fine_near_end,
    output logic       lock,
    output logic       lol
);

    logic [$clog2(LOCK_COUNT+1)-1:0]   inside_count;
    logic [$clog2(UNLOCK_COUNT+1)-1:0] outside_count;
    logic                              in_window;
    logic                              in_loss_window;
    logic                              lol_ref;

    logic [3:0]                        ref_divider;
    logic [2:0]                        ref_seen;
    logic [$clog2(WATCHDOG+1)-1:0]     quiet_count;
    logic                              reference_lost;
    logic [1:0]                        reference_lost_sync;

    // Lock is judged on the average, not on each code, because until the LMS
    // has calibrated the DTC gain each code carries its own cycle's residue
    // error (up to about 40 ps at the slow corner from the reset gain),
    // and the LMS runs only in lock.
    assign in_window     = {1'b0, code_sum} >= 9'd128 - {1'b0, WINDOW, 2'b00}
                        && {1'b0, code_sum} <= 9'd128 + {1'b0, WINDOW, 2'b00};
    assign in_loss_window = {1'b0, code_sum} >= 9'd128 - {1'b0, LOSS_WINDOW, 2'b00}
                         && {1'b0, code_sum} <= 9'd128 + {1'b0, LOSS_WINDOW, 2'b00};
    assign fine_near_end = fine_whole < END_MARGIN || fine_whole > ~END_MARGIN;

    // lock from runs of averages
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            inside_count  <= '0;
            outside_count <= '0;
            locked        <= 1'b0;
            lost          <= 1'b0;
        end else if (!arm) begin
            inside_count  <= '0;
            outside_count <= '0;
            locked        <= 1'b0;
            lost          <= 1'b0;
        end else begin
            lost <= 1'b0;
            if (locked) begin
                if (fine_near_end || reference_lost_sync[1]
                        || (sum_valid && !in_loss_window && outside_count == UNLOCK_COUNT - 1)) begin
                    locked        <= 1'b0;
                    lost          <= 1'b1;
                    inside_count  <= '0;
                    outside_count <= '0;
                end else if (sum_valid)
                    outside_count <= in_loss_window ? '0 : outside_count + 1'b1;
            end else if (sum_valid) begin
                if (!in_window)
                    inside_count <= '0;
                else if (inside_count == LOCK_COUNT - 1) begin
                    locked        <= 1'b1;
                    inside_count  <= '0;
                    outside_count <= '0;
                end else
                    inside_count <= inside_count + 1'b1;
            end
        end
    end

    // sticky loss-of-lock
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            lol_ref <= 1'b0;
        else if (clear)
            lol_ref <= 1'b0;
        else if (lost)
            lol_ref <= 1'b1;
    end

    // A reference divided by 16 is watched from fb, because a toggle at the
    // full rate would alias against a feedback clock of the same frequency.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            ref_divider <= '0;
        else
            ref_divider <= ref_divider + 4'd1;
    end

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            ref_seen       <= '0;
            quiet_count    <= '0;
            reference_lost <= 1'b0;
        end else begin
            ref_seen <= {ref_seen[1:0], ref_divider[3]};
            if (ref_seen[2] != ref_seen[1]) begin
                quiet_count    <= '0;
                reference_lost <= 1'b0;
            end else if (quiet_count != WATCHDOG)
                quiet_count <= quiet_count + 1'b1;
            else
                reference_lost <= 1'b1;
        end
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            reference_lost_sync <= '0;
        else
            reference_lost_sync <= {reference_lost_sync[0], reference_lost};
    end

    // The reference domain stops with its clock, so the watchdog reaches the
    // flags directly.
    assign lock = locked && !reference_lost;
    assign lol  = lol_ref || reference_lost;

endmodule
