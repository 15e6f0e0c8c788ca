`timescale 1ns / 1ps

// Self-checking bench of the integral path: direction, gain, acquisition gear and clamps
module integral_tb;
    logic ref_clk = 0, rst_n = 0, code_valid = 0;
    logic [5:0] code = 6'd32;
    logic [5:0] latest;
    logic [7:0] code_sum, fine;
    logic sum_valid, acquire;
    integer failures = 0;

    integral #(.FINE(8'd100)) dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .code(code), .code_valid(code_valid), .latest(latest),
        .code_sum(code_sum), .sum_valid(sum_valid), .fine(fine), .acquire(acquire));

    // a second path preset a quarter LSB above its fine code
    logic [5:0] latest_q;
    logic [7:0] code_sum_q, fine_q;
    logic sum_valid_q, acquire_q;

    integral #(.FINE(8'd100), .FRACTION(16'h4000)) quarter (
        .ref_clk(ref_clk), .rst_n(rst_n), .code(code), .code_valid(code_valid), .latest(latest_q),
        .code_sum(code_sum_q), .sum_valid(sum_valid_q), .fine(fine_q), .acquire(acquire_q));

    always #3.333 ref_clk = ~ref_clk;

    task automatic convert(input int count);
        repeat (count) begin
            @(posedge ref_clk) code_valid <= 1'b1;
            @(posedge ref_clk) code_valid <= 1'b0;
            repeat (6) @(posedge ref_clk);
        end
    endtask

    task automatic check(input string what, input bit ok);
        if (ok) $display("PASS %s", what);
        else begin
            $display("FAIL %s (fine %0d, acquire %b)", what, fine, acquire);
            failures++;
        end
    endtask

    // mean fine code over 256 reference cycles, in 1/256 LSB
    task automatic mean_fine(output int sum);
        sum = 0;
        repeat (256) begin
            @(posedge ref_clk);
            sum += fine;
        end
    endtask

    int start_sum, end_sum;

    // 64 conversions at one code, then the move of the mean fine code in LSB times direction
    task automatic step_response(input logic [5:0] level, input int direction, input string what);
        mean_fine(start_sum);
        code = level;
        convert(64);
        code = 6'd32;
        convert(4);
        mean_fine(end_sum);
        check(what, direction * (end_sum - start_sum) >= 7 * 256 && direction * (end_sum - start_sum) <= 9 * 256);
    endtask

    initial begin
        repeat (3) @(posedge ref_clk);
        rst_n = 1'b1;

        // mid-scale codes hold the preset and leave acquisition
        convert(8);
        check("mid-scale holds the preset", fine == 8'd100);
        check("acquisition ends inside the window", !acquire);

        // the preset fraction dithers the fine code between 100 and 101 to a mean of 100.25
        begin
            int quarter_sum = 0;
            bit quarter_in_range = 1;
            repeat (256) begin
                @(posedge ref_clk);
                quarter_sum += fine_q;
                quarter_in_range &= (fine_q == 8'd100 || fine_q == 8'd101);
            end
            check("preset fraction gives its mean", quarter_sum == 100 * 256 + 64);
            check("preset fraction toggles one LSB", quarter_in_range);
        end

        // a code 8 above mid-scale is a slow oscillator: 8 * 2^-6 = 0.125 LSB less capacitance a conversion
        step_response(6'd40, -1, "high code lowers the fine code by 8 LSB in 64 conversions");
        step_response(6'd24, 1, "low code raises the fine code by 8 LSB in 64 conversions");

        // the accumulator clamps at the top instead of wrapping
        code = 6'd0;
        convert(2000);
        check("clamped at the top", fine == 8'd255);
        code = 6'd63;
        convert(4000);
        check("clamped at the bottom", fine == 8'd0);

        $display("failures = %0d", failures);
        if (failures) $fatal(1, "integral bench failed");
        $finish;
    end
endmodule
