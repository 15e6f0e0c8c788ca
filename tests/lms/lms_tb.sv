`timescale 1ns / 1ps

// Closed-loop LMS testbench with a synthetic converter
module lms_tb;

    localparam real PERIOD = 6.666;
    localparam real CODES_PER_LSB = 0.55 * 1.33;
    localparam real NOISE_RMS = 0.4;
    localparam real GAIN_PRESET = 168.0;
    localparam int  CONVERSIONS = 400;
    localparam int  SETTLED_AT = 60;
    localparam int  STEADY_FROM = 100;
    localparam real STEADY_RMS = 0.007;

    logic        ref_clk = 1'b0;
    logic        fb = 1'b0;
    logic        cmp = 1'b0;
    logic        rst_n = 1'b0;
    logic [20:0] fcw = 21'd1916928;

    logic [3:0]  p;
    logic [7:0]  dtc_code;
    logic [4:0]  coarse;
    logic [7:0]  fine;
    logic [5:0]  dac;
    logic        sample;
    logic        hold;
    logic        lock;
    logic        lol;
    logic [1:0]  cal_status;
    logic [13:0] gain;
    logic [5:0]  code;
    logic        code_valid;

    // calibration on, no band search and no relock, as in the d_cosim wrapper
    vestigespur_logic #(.GAIN(14'(int'(GAIN_PRESET * 64.0))), .CONTROL(3'b100)) dut (
        .ref_clk(ref_clk), .fb(fb), .cmp(cmp), .rst_n(rst_n), .fcw(fcw),
        .reg_we(1'b0), .reg_addr(4'h0), .reg_wdata(16'h0000),
        .p(p), .dtc_code(dtc_code), .coarse(coarse), .fine(fine), .dac(dac),
        .sample(sample), .hold(hold), .lock(lock), .lol(lol), .cal_status(cal_status)
    );

    assign gain       = dut.calibration.gain;
    assign code       = dut.code;
    assign code_valid = dut.code_valid;

    // reference and feedback edges coincide, as in lock
    always #(PERIOD / 2) begin
        ref_clk = ~ref_clk;
        fb      = ref_clk;
    end

    // analog side
    real    gain_true;
    real    phase;
    real    tracked;
    real    lateness;
    real    vp_code;
    real    vp_held;
    real    vp_next;
    int     noise_seed;
    logic [15:0] chatter;
    logic   started;
    int     lock_cycles;
    logic   sample_before;
    int     expected_code;
    int     code_errors;
    int     spacing_errors;
    int     conversions;
    int     last_sample_edge;
    int     edge_count;

    function automatic int quantize(input real vp);
        int result;
        result = 0;
        for (int word = 0; word < 63; word++)
            if (vp > word + 0.5)
                result++;
        return result;
    endfunction

    // The divider edge that ends a cycle is early by the summed modulus
    // error, and the DTC delays it by its code. The loop is modelled only as
    // a slow tracker of the mean timing error. It follows exactly until the
    // modulator pipeline has filled, since the residues of those first
    // cycles put a static phase step on the loop.
    always @(posedge ref_clk) begin
        edge_count++;
        sample_before = sample;

        if (!hold) begin
            phase    = phase + real'(fcw) / 65536.0 - real'(p + 16);
            lateness = real'(dtc_code) - gain_true * phase;
            if (lock_cycles < 4) begin
                tracked = lateness;
                lock_cycles++;
            end
            started = 1'b1;
            vp_code = 32.0 + CODES_PER_LSB * (lateness - tracked)
                      + NOISE_RMS * real'($dist_normal(noise_seed, 0, 1000)) / 1000.0;
            tracked = tracked + (lateness - tracked) / 32.0;
        end

        if (sample_before) begin
            vp_next = vp_code;
            if (edge_count - last_sample_edge != 8 && edge_count - last_sample_edge != 9
                && last_sample_edge > 0)
                spacing_errors++;
            last_sample_edge = edge_count;
        end

        fork
            comparator(sample_before, vp_next);
        join_none
    end

    // Decisions taken while the sampling switch is closed, or at the instant
    // it opens, are scrambled so that any use of them shows as a wrong code.
    task automatic comparator(input logic sampling_edge, input real vp_sampled);
        #2.0;
        chatter = {chatter[14:0], chatter[15] ^ chatter[13] ^ chatter[12] ^ chatter[10]};
        if (sampling_edge) begin
            vp_held = vp_sampled;
            cmp     = chatter[0];
        end else if (sample) begin
            cmp = chatter[0];
        end else begin
            cmp = vp_held > real'(dac) + 0.5;
        end
    endtask

    always @(posedge ref_clk) begin
        if (code_valid && started) begin
            expected_code = quantize(vp_held);
            if (code != expected_code)
                code_errors++;
            conversions++;
        end
    end

    // one case: fraction and gain error
    int failures = 0;

    task automatic run_case(input real ratio, input real gain_error);
        real error_start;
        real error_settled;
        real error_end;
        real relative;
        real square_sum;
        int  steady_count;
        int  counted;

        fcw       = 21'(int'(ratio * 65536.0));
        gain_true = GAIN_PRESET / (1.0 + gain_error);
        phase     = 0.0;
        started   = 1'b0;
        lock_cycles = 0;
        vp_held   = 32.0;
        vp_next   = 32.0;
        code_errors    = 0;
        spacing_errors = 0;
        conversions    = 0;
        last_sample_edge = 0;
        edge_count = 0;

        rst_n = 1'b0;
        repeat (4) @(negedge ref_clk);
        rst_n = 1'b1;

        // gain error once per conversion, before that conversion's update
        error_start   = (real'(gain) / 64.0 - gain_true) / gain_true;
        error_settled = error_start;
        square_sum    = 0.0;
        steady_count  = 0;
        counted       = 0;
        while (conversions < CONVERSIONS) begin
            @(negedge ref_clk);
            if (conversions != counted) begin
                counted  = conversions;
                relative = (real'(gain) / 64.0 - gain_true) / gain_true;
                if (counted == SETTLED_AT)
                    error_settled = relative;
                if (counted >= STEADY_FROM) begin
                    square_sum   = square_sum + relative * relative;
                    steady_count = steady_count + 1;
                end
            end
        end
        error_end = relative;

        $display("case N = %6.3f, gain %+0.0f%%: error %+6.2f%% at start, %+6.2f%% after %0d conversions, %+6.2f%% after %0d, %5.2f%% rms from %0d on",
                 ratio, 100.0 * gain_error, 100.0 * error_start, 100.0 * error_settled, SETTLED_AT,
                 100.0 * error_end, CONVERSIONS, 100.0 * $sqrt(square_sum / steady_count), STEADY_FROM);

        if ((error_settled < 0.0 ? -error_settled : error_settled)
                < (error_start < 0.0 ? -error_start : error_start) / 2.0)
            $display("PASS gain error halved within %0d conversions (N = %0.3f, %+0.0f%%)",
                     SETTLED_AT, ratio, 100.0 * gain_error);
        else begin
            $display("FAIL gain error not halved within %0d conversions (N = %0.3f, %+0.0f%%)",
                     SETTLED_AT, ratio, 100.0 * gain_error);
            failures++;
        end

        if ($sqrt(square_sum / steady_count) < STEADY_RMS)
            $display("PASS gain error under %0.1f%% rms from conversion %0d on (N = %0.3f, %+0.0f%%)",
                     100.0 * STEADY_RMS, STEADY_FROM, ratio, 100.0 * gain_error);
        else begin
            $display("FAIL gain error over %0.1f%% rms from conversion %0d on (N = %0.3f, %+0.0f%%)",
                     100.0 * STEADY_RMS, STEADY_FROM, ratio, 100.0 * gain_error);
            failures++;
        end

        if (code_errors == 0)
            $display("PASS converter codes match the sampled value (%0d conversions)", conversions);
        else begin
            $display("FAIL converter codes differ from the sampled value in %0d of %0d conversions",
                     code_errors, conversions);
            failures++;
        end

        if (spacing_errors == 0)
            $display("PASS conversions 8 or 9 cycles apart");
        else begin
            $display("FAIL conversion spacing wrong %0d times", spacing_errors);
            failures++;
        end
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", noise_seed))
            noise_seed = 12345;
        chatter    = 16'h1d2b;
        run_case(29.25,  +0.05);
        run_case(29.25,  -0.05);
        run_case(29.375, +0.05);
        run_case(29.375, -0.05);
        run_case(29.5,   +0.05);
        run_case(29.5,   -0.05);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "LMS testbench failed");
        $finish;
    end

endmodule
