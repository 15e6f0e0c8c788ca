`timescale 1ns / 1ps

// Reset test: no unknown output once reset is asserted, and the d_cosim vector
module reset_tb;

    localparam int CYCLES = 400;

    logic        ref_clk = 1'b0;
    logic        fb = 1'b0;
    logic        cmp = 1'b0;
    logic        rst_n = 1'b1;
    logic [20:0] fcw = 21'd1925120;
    logic [15:0] chatter = 16'h5a3c;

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
    logic        wrapper_hold;
    logic [31:0] dout;

    int unknown_count = 0;
    logic [69:0] outputs;
    logic [69:0] unknown_bits = '0;
    int vector_count = 0;
    int hold_errors = 0;
    int failures = 0;

    vestigespur_logic dut (
        .ref_clk(ref_clk), .fb(fb), .cmp(cmp), .rst_n(rst_n), .fcw(fcw),
        .reg_we(1'b0), .reg_addr(4'h0), .reg_wdata(16'h0000),
        .p(p), .dtc_code(dtc_code), .coarse(coarse), .fine(fine), .dac(dac),
        .sample(sample), .hold(hold), .lock(lock), .lol(lol), .cal_status(cal_status)
    );

    cosim_top #(.FCW(21'd1925120)) wrapper (
        .din({rst_n, cmp, fb, ref_clk}),
        .hold(wrapper_hold),
        .dout(dout)
    );

    // fb lags ref by a quarter period to keep the two domains apart
    always #3.333 ref_clk = ~ref_clk;
    initial begin
        #1.667;
        forever #3.333 fb = ~fb;
    end

    always @(posedge ref_clk) begin
        chatter <= {chatter[14:0], chatter[15] ^ chatter[13] ^ chatter[12] ^ chatter[10]};
        cmp     <= #2.0 chatter[0];
    end

    initial begin
        #10.0;
        rst_n = 1'b0;
        #1.0;

        repeat (CYCLES) begin
            @(negedge ref_clk);
            if (rst_n === 1'b0 && (hold !== 1'b1 || wrapper_hold !== 1'b1))
                hold_errors++;
            // the LMS gain reaches the DTC only through the feedback domain,
            // so it is watched as well
            outputs = {p, dtc_code, coarse, fine, dac, sample, hold, lock, lol, cal_status,
                       dut.calibration.gain, dout};
            if ($isunknown(outputs))
                unknown_count++;
            for (int i = 0; i < 70; i++)
                if ($isunknown(outputs[i]))
                    unknown_bits[i] = 1'b1;
            if ({wrapper_hold, dout} !== {wrapper.logic_core.hold, wrapper.logic_core.sample,
                                          wrapper.logic_core.dac, wrapper.logic_core.fine,
                                          wrapper.logic_core.coarse, wrapper.logic_core.dtc_code,
                                          wrapper.logic_core.p})
                vector_count++;
            if (rst_n === 1'b0 && $time > 40.0)
                rst_n = 1'b1;
        end

        // band search keeps the IP's detector held, the wrapper's is released
        if (hold !== 1'b1 || wrapper_hold !== 1'b0)
            hold_errors++;

        if (unknown_count == 0)
            $display("PASS no unknown output over %0d cycles from reset", CYCLES);
        else begin
            $display("FAIL unknown output in %0d of %0d cycles", unknown_count, CYCLES);
            failures++;
        end

        if (vector_count == 0)
            $display("PASS cosim_top vector matches the outputs");
        else begin
            $display("FAIL cosim_top vector differs in %0d cycles", vector_count);
            failures++;
        end

        if (hold_errors == 0)
            $display("PASS hold high in reset and low after");
        else begin
            $display("FAIL hold wrong %0d times", hold_errors);
            failures++;
        end

        // Failed checks end normally, so that the script tells them from a
        // simulator error by the exit code.
        $display("reset_unknowns = %0d", $countones(unknown_bits));
        $display("reset_vector_errors = %0d", vector_count);
        $display("reset_hold_errors = %0d", hold_errors);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
