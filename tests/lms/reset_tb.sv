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
    logic [13:0] gain;
    logic [5:0]  code;
    logic        code_valid;
    logic        acquire;
    logic        gain_at_limit;
    logic        wrapper_hold;
    logic [31:0] dout;

    int unknown_count = 0;
    logic [55:0] outputs;
    logic [55:0] unknown_bits = '0;
    int vector_count = 0;
    int hold_errors = 0;
    int failures = 0;

    vestigespur_logic dut (
        .ref_clk(ref_clk), .fb(fb), .cmp(cmp), .rst_n(rst_n), .fcw(fcw),
        .p(p), .dtc_code(dtc_code), .coarse(coarse), .fine(fine), .dac(dac),
        .sample(sample), .hold(hold), .gain(gain), .code(code),
        .code_valid(code_valid), .acquire(acquire), .gain_at_limit(gain_at_limit)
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
            if (rst_n === 1'b0 && hold !== 1'b1)
                hold_errors++;
            outputs = {p, dtc_code, coarse, fine, dac, sample, hold,
                       gain, code, code_valid, acquire, gain_at_limit};
            if ($isunknown(outputs))
                unknown_count++;
            for (int i = 0; i < 56; i++)
                if ($isunknown(outputs[i]))
                    unknown_bits[i] = 1'b1;
            if ({wrapper_hold, dout} !== {hold, sample, dac, fine, coarse, dtc_code, p})
                vector_count++;
            if (rst_n === 1'b0 && $time > 40.0)
                rst_n = 1'b1;
        end

        if (hold !== 1'b0)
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

        $display("reset_unknowns = %0d", $countones(unknown_bits));
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "reset test failed");
        $finish;
    end

endmodule
