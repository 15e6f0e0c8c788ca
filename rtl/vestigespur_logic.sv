`timescale 1ns / 1ps

// Loop logic of the IP: registers, sequencer, lock detection and the loops
module vestigespur_logic #(
    parameter logic [20:0] FCW        = 21'd1933312,
    parameter logic [4:0]  COARSE     = 5'd16,
    parameter logic [7:0]  FINE       = 8'd128,
    parameter logic [15:0] FRACTION   = 16'd0,
    parameter logic [13:0] GAIN       = 14'd10752,
    parameter int          STEP_SHIFT = 0,
    // calibrate, search, relock
    parameter logic [2:0]  CONTROL    = 3'b111,
    parameter int          CAL_CONVERSIONS = 512
) (
    input  logic        ref_clk,
    input  logic        fb,
    input  logic        cmp,
    input  logic        rst_n,
    input  logic [20:0] fcw,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [3:0]  p,
    output logic [7:0]  dtc_code,
    output logic [4:0]  coarse,
    output logic [7:0]  fine,
    output logic [5:0]  dac,
    output logic        sample,
    output logic        hold,
    output logic        lock,
    output logic        lol,
    output logic [1:0]  cal_status
);

    logic        ref_rst_n;
    logic        fb_rst_n;

    logic        relock_enable;
    logic        search_enable;
    logic        calibrate_enable;
    logic        control_written;
    logic [4:0]  coarse_preset;
    logic [7:0]  fine_preset;
    logic [15:0] fraction_preset;
    logic        gain_load;
    logic [13:0] gain_value;
    logic [20:0] word;
    logic        word_strobe;
    logic        word_bad;
    logic        near_integer;
    logic [20:0] word_fb;

    logic [13:0] count;
    logic        integral_hold;
    logic        integral_load;
    logic        integral_rearm;
    logic        lms_enable;
    logic        detector_arm;
    logic        helper_active;
    logic        busy;
    logic        calibrated;

    logic        locked;
    logic        lost;
    logic        fine_near_end;

    logic [15:0] residue;
    logic [15:0] residue_early;
    logic [13:0] gain;
    logic [5:0]  code;
    logic        code_valid;
    logic [5:0]  latest;
    logic [7:0]  code_sum;
    logic        sum_valid;
    logic [7:0]  fine_whole;
    logic        acquire;
    logic        gain_at_limit;
    logic        gain_failed;

    reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
    reset_sync fb_reset  (.clk(fb),  .rst_n(rst_n), .rst_n_sync(fb_rst_n));

    // control
    regs #(
        .FCW(FCW), .COARSE(COARSE), .FINE(FINE), .FRACTION(FRACTION), .CONTROL(CONTROL)
    ) registers (
        .ref_clk(ref_clk), .rst_n(ref_rst_n),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .fcw(fcw),
        .helper_active(helper_active),
        .relock_enable(relock_enable), .search_enable(search_enable),
        .calibrate_enable(calibrate_enable), .control_written(control_written),
        .coarse_preset(coarse_preset), .fine_preset(fine_preset),
        .fraction_preset(fraction_preset), .gain_load(gain_load), .gain_value(gain_value),
        .word(word), .word_strobe(word_strobe), .word_bad(word_bad),
        .near_integer(near_integer), .word_fb(word_fb)
    );

    edge_count counter (
        .fb(fb), .fb_rst_n(fb_rst_n), .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .count(count)
    );

    sequencer #(.COARSE(COARSE), .CAL_CONVERSIONS(CAL_CONVERSIONS)) control (
        .ref_clk(ref_clk), .rst_n(ref_rst_n),
        .search_enable(search_enable), .relock_enable(relock_enable),
        .calibrate_enable(calibrate_enable), .word_strobe(word_strobe),
        .near_integer(near_integer), .coarse_preset(coarse_preset), .count(count),
        .code_valid(code_valid), .locked(locked), .lost(lost),
        .hold(hold), .coarse(coarse),
        .integral_hold(integral_hold), .integral_load(integral_load),
        .integral_rearm(integral_rearm), .lms_enable(lms_enable),
        .detector_arm(detector_arm), .helper_active(helper_active),
        .busy(busy), .calibrated(calibrated)
    );

    lock_detect detector (
        .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .fb(fb), .fb_rst_n(fb_rst_n),
        .arm(detector_arm), .clear(control_written),
        .code_sum(code_sum), .sum_valid(sum_valid), .fine_whole(fine_whole),
        .locked(locked), .lost(lost), .fine_near_end(fine_near_end),
        .lock(lock), .lol(lol)
    );

    // status, the most urgent first
    always_comb begin
        if (word_bad)
            cal_status = 2'b11;
        else if (gain_failed)
            cal_status = 2'b10;
        else if (calibrated && !busy)
            cal_status = 2'b01;
        else
            cal_status = 2'b00;
    end

    // feedback domain
    dsm1 #(.FCW(FCW)) modulator (
        .fb(fb), .rst_n(fb_rst_n), .fcw(word_fb),
        .p(p), .residue(residue), .residue_early(residue_early)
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
        .hold(integral_hold), .load(integral_load), .rearm(integral_rearm),
        .fine_preset(fine_preset), .fraction_preset(fraction_preset),
        .latest(latest), .code_sum(code_sum), .sum_valid(sum_valid),
        .fine(fine), .fine_whole(fine_whole), .acquire(acquire)
    );

    lms #(.GAIN(GAIN), .STEP_SHIFT(STEP_SHIFT)) calibration (
        .ref_clk(ref_clk), .rst_n(ref_rst_n), .sample(sample), .residue(residue),
        .code_valid(code_valid), .latest(latest), .code_sum(code_sum),
        .sum_valid(sum_valid), .enable(lms_enable), .load(gain_load),
        .load_value(gain_value), .gain(gain), .at_limit(gain_at_limit),
        .failed(gain_failed)
    );

endmodule
