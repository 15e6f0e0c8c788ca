`timescale 1ns / 1fs

// Self-checking bench of the sequencer with the whole logic around a behavioural loop
module sequencer_tb;

    localparam real REF_PERIOD    = 6.6667;
    localparam real KV            = 100.0e6;    // Hz/V at vp
    localparam real VOLTS_PER_PS  = 0.55e-3;    // proportional step at vp
    localparam real VP_LIMIT      = 0.3;
    localparam real FINE_LSB      = 0.41e6;
    localparam real GAIN_PRESET   = 168.0;
    localparam real NOISE_CODES   = 0.4;

    logic        ref_clk = 1'b0;
    logic        ref_running = 1'b1;
    logic        fb = 1'b0;
    logic        cmp = 1'b0;
    logic        rst_n = 1'b0;
    logic [20:0] fcw = 21'd1933312;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;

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

    vestigespur_logic #(.GAIN(14'(int'(GAIN_PRESET * 64.0)))) dut (
        .ref_clk(ref_clk), .fb(fb), .cmp(cmp), .rst_n(rst_n), .fcw(fcw),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .p(p), .dtc_code(dtc_code), .coarse(coarse), .fine(fine), .dac(dac),
        .sample(sample), .hold(hold), .lock(lock), .lol(lol), .cal_status(cal_status)
    );

    // oscillator: coarse steps from 35 MHz at code 0 to 21 MHz at code 31,
    // fine bank and vp on top, and an offset that places the case's target
    real offset_hz;
    real gain_true;

    function automatic real band_hz(input int code);
        real f;
        f = 4.967e9;
        for (int i = 0; i < code; i++)
            f -= 35.0e6 - 14.0e6 * i / 31.0;
        return f + offset_hz;
    endfunction

    function automatic real step_hz(input int code);
        return 35.0e6 - 14.0e6 * code / 31.0;
    endfunction

    real vp;
    real vco_hz;

    always @*
        vco_hz = band_hz(coarse) - FINE_LSB * (real'(fine) - 128.0) + KV * vp;

    // reference
    always #(REF_PERIOD / 2) if (ref_running) ref_clk = ~ref_clk;

    // Divider and DTC: each feedback edge launches a modulus and the DTC code
    // of the edge that ends it. The DTC step is a period over the true gain.
    real divider_edge;
    real fb_edge;
    real error_ps;

    initial begin
        divider_edge = 10.0;
        fb_edge = 10.0;
        vp = 0.0;
        forever begin
            real period_ns;
            #(fb_edge - $realtime);
            period_ns = 1.0e9 / vco_hz;
            fb = 1'b1;
            #0.1;
            divider_edge = divider_edge + (p + 16) * period_ns;
            fb_edge      = divider_edge + real'(dtc_code) * period_ns / gain_true;
            #1.5 fb = 1'b0;
        end
    end

    // detector and proportional path, held at vref through the detector hold
    always @(posedge fb) begin
        real nearest;
        nearest  = $floor($realtime / REF_PERIOD + 0.5) * REF_PERIOD;
        error_ps = ($realtime - nearest) * 1000.0;
        if (hold)
            vp = 0.0;
        else begin
            vp = VOLTS_PER_PS * error_ps;
            if (vp > VP_LIMIT) vp = VP_LIMIT;
            if (vp < -VP_LIMIT) vp = -VP_LIMIT;
        end
    end

    // converter: vp in millivolt codes about 32, sampled and compared 2 ns after each edge
    int   noise_seed = 2024;
    real  vp_held = 32.0;

    always @(posedge ref_clk)
        fork
            compare(sample);
        join_none

    task automatic compare(input logic sampling);
        #2.0;
        if (sampling)
            vp_held = 32.0 + vp * 1000.0 + NOISE_CODES * real'($dist_normal(noise_seed, 0, 1000)) / 1000.0;
        cmp = vp_held > real'(dac) + 0.5;
    endtask

    int failures = 0;

    task automatic check(input string what, input bit ok);
        if (ok)
            $display("PASS %s", what);
        else begin
            $display("FAIL %s (coarse %0d, fine %0d, lock %b, lol %b, status %b, gain %0.2f)",
                     what, coarse, fine, lock, lol, cal_status, real'(dut.calibration.gain) / 64.0);
            failures++;
        end
    endtask

    task automatic write(input logic [3:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_we    = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask

    // wait for a condition, bounded by reference cycles
    task automatic wait_lock(input int cycles, output bit seen);
        seen = 1'b0;
        for (int i = 0; i < cycles && !seen; i++) begin
            @(negedge ref_clk);
            seen = lock;
        end
    endtask

    task automatic wait_status(input logic [1:0] status, input int cycles, output bit seen);
        seen = 1'b0;
        for (int i = 0; i < cycles && !seen; i++) begin
            @(negedge ref_clk);
            seen = cal_status == status;
        end
    endtask

    // mean fine code over 256 cycles
    function automatic bit fine_in_middle(input real mean);
        return mean >= 0.15 * 255.0 && mean <= 0.85 * 255.0;
    endfunction

    task automatic mean_fine(output real mean);
        int sum;
        sum = 0;
        repeat (256) begin
            @(negedge ref_clk);
            sum += fine;
        end
        mean = sum / 256.0;
    endtask

    // A target half a coarse step and one count (1.1 MHz) from the centre of
    // band `nearest`, on the side given, with the fine bank at mid-scale.
    task automatic place_target(input real ratio, input int nearest, input int side);
        real target;
        target = ratio * 150.0e6;
        offset_hz = 0.0;
        if (side > 0)
            offset_hz = target - band_hz(nearest) - (step_hz(nearest - 1) / 2.0 - 1.1e6);
        else
            offset_hz = target - band_hz(nearest) + (step_hz(nearest) / 2.0 - 1.1e6);
    endtask

    task automatic reset_loop;
        rst_n = 1'b0;
        repeat (3) @(negedge ref_clk);
        rst_n = 1'b1;
    endtask

    real mean;
    bit  seen;
    real gain_before;
    int  helper_seen;

    always @(posedge ref_clk)
        if (dut.helper_active && dut.word_fb == dut.word + 21'd4096)
            helper_seen++;

    task automatic search_case(input real ratio, input int nearest, input int side);
        string what;
        fcw = 21'(int'(ratio * 65536.0));
        gain_true = GAIN_PRESET;
        place_target(ratio, nearest, side);
        reset_loop();
        wait_lock(40000, seen);
        what = $sformatf("N = %0.3f, target %s half a step from band %0d", ratio, side > 0 ? "above" : "below", nearest);
        check({what, ": locks after the search"}, seen);
        mean_fine(mean);
        $display("     kept band %0d, mean fine code %0.1f", coarse, mean);
        check({what, ": kept band is the nearest or, within a count, its neighbour"},
              coarse == nearest || coarse == nearest - side);
        check({what, ": fine code in its middle 70%"}, fine_in_middle(mean));
    endtask

    initial begin
        gain_true = GAIN_PRESET;

        // band search at the ends and middle of the word range
        search_case(29.0, 10, 1);
        search_case(29.0, 10, -1);
        search_case(29.5, 16, 1);
        search_case(29.5, 16, -1);
        search_case(30.467, 20, -1);
        search_case(30.467, 20, 1);

        // calibration from a 5% gain error, then a word out of range on each side
        gain_true = GAIN_PRESET / 1.05;
        wait_status(2'b01, 20000, seen);
        check("calibrated after the LMS runs in lock", seen);
        $display("     gain %0.2f against %0.2f", real'(dut.calibration.gain) / 64.0, gain_true);
        check("calibrated gain within 1%",
              (real'(dut.calibration.gain) / 64.0 - gain_true) / gain_true < 0.01
              && (real'(dut.calibration.gain) / 64.0 - gain_true) / gain_true > -0.01);

        fcw = 21'd1900543;
        write(4'h1, 16'h0000);
        repeat (200) @(negedge ref_clk);
        check("word below the range: flagged, old word kept, still locked",
              cal_status == 2'b11 && dut.word == 21'(int'(30.467 * 65536.0)) && lock && !lol);
        fcw = 21'd1996686;
        write(4'h1, 16'h0000);
        repeat (200) @(negedge ref_clk);
        check("word above the range: flagged, old word kept, still locked",
              cal_status == 2'b11 && dut.word == 21'(int'(30.467 * 65536.0)) && lock && !lol);

        // word change across bands while locked: the LMS freezes, the search repeats
        // the gain is taken once the strobe has frozen the LMS, since an update can land during the write
        fcw = 21'(int'(29.3 * 65536.0));
        write(4'h1, 16'h0000);
        repeat (4) @(negedge ref_clk);
        check("word strobe drops lock and freezes the LMS", !lock && !dut.lms_enable && cal_status == 2'b00);
        gain_before = real'(dut.calibration.gain);
        wait_lock(40000, seen);
        check("word change across bands relocks", seen && coarse != 5'd20);
        check("word change keeps the calibrated gain", real'(dut.calibration.gain) == gain_before);
        check("a commanded change is no loss of lock", !lol);

        // relock at 29 + 2^-9: calibration at the helper word, return, gain held
        fcw = 21'd1900544 + 21'd128;
        gain_true = GAIN_PRESET * 1.04;
        helper_seen = 0;
        write(4'h1, 16'h0000);
        wait_status(2'b01, 80000, seen);
        check("29 + 2^-9 calibrated at the helper word", seen && helper_seen > 4000);
        $display("     gain %0.2f against %0.2f", real'(dut.calibration.gain) / 64.0, gain_true);
        check("helper-word gain within 1%",
              (real'(dut.calibration.gain) / 64.0 - gain_true) / gain_true < 0.01
              && (real'(dut.calibration.gain) / 64.0 - gain_true) / gain_true > -0.01);
        gain_before = real'(dut.calibration.gain);
        repeat (5000) @(negedge ref_clk);
        check("gain held at the word itself", real'(dut.calibration.gain) == gain_before
              && !dut.lms_enable && dut.word_fb == dut.word && lock);

        // a loss of lock relocks and repeats the helper calibration from the kept gain
        ref_running = 1'b0;
        #3000;
        check("reference lost: loss-of-lock", lol && !lock);
        ref_running = 1'b1;
        helper_seen = 0;
        repeat (100) @(negedge ref_clk);
        check("relock keeps the calibrated gain, no preset", real'(dut.calibration.gain) == gain_before);
        wait_status(2'b01, 80000, seen);
        check("relock repeats the helper calibration", seen && helper_seen > 4000 && lol);

        // A true gain beyond the clamp at 256 cannot be calibrated. The gain is
        // written near it first, so that the loop still locks.
        write(4'h2, 16'd16000);
        fcw = 21'(int'(29.375 * 65536.0));
        gain_true = 270.0;
        write(4'h1, 16'h0000);
        wait_status(2'b10, 80000, seen);
        check("gain beyond the clamp: failed status", seen);
        write(4'h2, 16'(int'(GAIN_PRESET * 64.0)));
        repeat (4) @(negedge ref_clk);
        check("gain write loads the preset and clears the failure",
              dut.calibration.gain == 14'(int'(GAIN_PRESET * 64.0)) && cal_status != 2'b10);

        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "sequencer bench failed");
        $finish;
    end

endmodule
