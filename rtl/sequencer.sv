`timescale 1ns / 1ps

// Start-up and relock sequence on the reference clock. With search enabled the
// detector stays held, so vp sits at vref, while a binary search over the
// coarse code counts feedback edges in 4096-cycle windows, and the nearer of
// the kept band and its upper neighbour is kept. The loop is then closed from
// the presets with the fast integral gear, and the LMS runs only in lock.
// Near an integer word the gain is calibrated at a helper word and then held.
module sequencer #(
    parameter logic [4:0] COARSE          = 5'd16,
    parameter int         WINDOW_CYCLES   = 4096,
    parameter int         SETTLE_CYCLES   = 128,
    parameter int         CAL_CONVERSIONS = 512
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        search_enable,
    input  logic        relock_enable,
    input  logic        calibrate_enable,
    input  logic        word_strobe,
    input  logic        near_integer,
    input  logic [4:0]  coarse_preset,
    input  logic [13:0] count,
    input  logic        code_valid,
    input  logic        locked,
    input  logic        lost,
    output logic        hold,
    output logic [4:0]  coarse,
    output logic        integral_hold,
    output logic        integral_load,
    output logic        integral_rearm,
    output logic        lms_enable,
    output logic        detector_arm,
    output logic        helper_active,
    output logic        busy,
    output logic        calibrated
);

    typedef enum logic [2:0] {
        START,
        SETTLE,
        COUNT,
        CLOSE,
        ACQUIRE,
        CALIBRATE,
        RETURN,
        RUN
    } state_t;

    // trials 4 to 0 are the bits of the binary search, 5 and 6 the kept
    // band and its neighbour
    localparam logic [2:0] TRIAL_BAND      = 3'd5;
    localparam logic [2:0] TRIAL_NEIGHBOUR = 3'd6;
    localparam logic [13:0] TARGET         = 14'(WINDOW_CYCLES);

    state_t      state;
    logic [12:0] timer;
    logic [2:0]  trial;
    logic [4:0]  decided;
    logic [13:0] count_start;
    logic [13:0] edges;
    logic [13:0] band_error;
    logic [13:0] error;
    logic [9:0]  conversions;
    logic        gain_held;
    logic        restart;
    logic        fast;

    assign edges   = count - count_start;
    assign fast    = edges > TARGET;
    assign error   = fast ? edges - TARGET : TARGET - edges;
    assign restart = word_strobe || (lost && relock_enable);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= START;
            timer           <= '0;
            trial           <= 3'd4;
            decided         <= '0;
            coarse          <= COARSE;
            count_start     <= '0;
            band_error      <= '0;
            conversions     <= '0;
            gain_held       <= 1'b0;
            helper_active   <= 1'b0;
            calibrated      <= 1'b0;
            hold            <= 1'b1;
        end else if (restart && state != START) begin
            if (search_enable)
                state <= SETTLE;
            else
                state <= CLOSE;
            hold          <= search_enable;
            timer         <= '0;
            trial         <= 3'd4;
            decided       <= '0;
            coarse        <= search_enable ? 5'b10000 : coarse_preset;
            helper_active <= 1'b0;
            calibrated    <= 1'b0;
        end else begin
            case (state)
                // detector held four cycles after the reset release
                START: begin
                    if (timer != 13'd4)
                        timer <= timer + 13'd1;
                    else if (search_enable) begin
                        state  <= SETTLE;
                        timer  <= '0;
                        coarse <= 5'b10000;
                    end else begin
                        state  <= CLOSE;
                        hold   <= 1'b0;
                        coarse <= coarse_preset;
                    end
                end

                SETTLE: begin
                    if (timer != 13'(SETTLE_CYCLES - 1))
                        timer <= timer + 13'd1;
                    else begin
                        state       <= COUNT;
                        timer       <= '0;
                        count_start <= count;
                    end
                end

                // A count above the target is a fast oscillator, and a larger
                // coarse code adds capacitance, so the trial bit is kept.
                COUNT: begin
                    if (timer != 13'(WINDOW_CYCLES - 1))
                        timer <= timer + 13'd1;
                    else begin
                        state <= SETTLE;
                        timer <= '0;
                        if (trial <= 3'd4) begin
                            if (fast)
                                decided <= coarse;
                            if (trial != 3'd0) begin
                                coarse <= (fast ? coarse : decided)
                                        | (5'b00001 << (trial - 3'd1));
                                trial  <= trial - 3'd1;
                            end else begin
                                coarse <= fast ? coarse : decided;
                                trial  <= TRIAL_BAND;
                            end
                        end else if (trial == TRIAL_BAND) begin
                            band_error <= error;
                            if (coarse == 5'd31) begin
                                state <= CLOSE;
                                hold  <= 1'b0;
                            end else begin
                                coarse <= coarse + 5'd1;
                                trial  <= TRIAL_NEIGHBOUR;
                            end
                        end else begin
                            if (error >= band_error)
                                coarse <= coarse - 5'd1;
                            state <= CLOSE;
                            hold  <= 1'b0;
                        end
                    end
                end

                CLOSE: begin
                    state         <= ACQUIRE;
                    conversions   <= '0;
                    gain_held     <= near_integer && calibrate_enable;
                    helper_active <= near_integer && calibrate_enable;
                end

                ACQUIRE: begin
                    if (locked && helper_active)
                        state <= CALIBRATE;
                    else if (locked)
                        state <= RUN;
                end

                // The detector is re-armed on the way back, because the
                // return is a frequency step of up to 0.21% that it must not
                // report as a loss of lock.
                CALIBRATE: begin
                    if (code_valid && lms_enable)
                        conversions <= conversions + 10'd1;
                    if (conversions == 10'(CAL_CONVERSIONS - 1) && code_valid && lms_enable) begin
                        state         <= RETURN;
                        timer         <= '0;
                        helper_active <= 1'b0;
                    end
                end

                // The detector is disarmed in the first cycle here, and its lock
                // from the helper word is stale until it has seen that.
                RETURN: begin
                    timer <= 13'd1;
                    if (locked && timer != 0) begin
                        state      <= RUN;
                        calibrated <= 1'b1;
                    end
                end

                RUN: begin
                    if (!calibrate_enable)
                        calibrated <= 1'b1;
                    else if (!gain_held && code_valid && lms_enable && !calibrated) begin
                        conversions <= conversions + 10'd1;
                        if (conversions == 10'(CAL_CONVERSIONS - 1))
                            calibrated <= 1'b1;
                    end
                end

                default: state <= START;
            endcase
        end
    end

    // outputs of the state
    assign integral_hold  = hold;
    assign integral_load  = state == SETTLE || state == COUNT || state == CLOSE;
    assign integral_rearm = state == CLOSE;
    assign detector_arm   = state == ACQUIRE || state == CALIBRATE || state == RUN
                         || (state == RETURN && timer != 0);
    assign lms_enable     = locked && calibrate_enable
                         && (state == CALIBRATE || (state == RUN && !gain_held));
    assign busy           = state != RUN;

endmodule
