`timescale 1ns / 1ps

// Self-checking bench of the integral path: direction, gain, dither, acquisition gear, controls and clamps
module integral_tb;
    logic ref_clk = 0, rst_n = 0, code_valid = 0;
    logic [5:0] code = 6'd32;
    logic hold = 0, load = 0, rearm = 0;
    integer failures = 0;

    logic [5:0] latest;
    logic [7:0] code_sum, fine, fine_whole;
    logic sum_valid, acquire;

    integral #(.FINE(8'd100)) dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .code(code), .code_valid(code_valid),
        .hold(1'b0), .load(1'b0), .rearm(1'b0), .fine_preset(8'd0), .fraction_preset(16'd0),
        .latest(latest), .code_sum(code_sum), .sum_valid(sum_valid), .fine(fine),
        .fine_whole(fine_whole), .acquire(acquire));

    // a second path preset a quarter LSB above its fine code
    logic [5:0] latest_q;
    logic [7:0] code_sum_q, fine_q, fine_whole_q;
    logic sum_valid_q, acquire_q;

    integral #(.FINE(8'd100), .FRACTION(16'h4000)) quarter (
        .ref_clk(ref_clk), .rst_n(rst_n), .code(code), .code_valid(code_valid),
        .hold(1'b0), .load(1'b0), .rearm(1'b0), .fine_preset(8'd0), .fraction_preset(16'd0),
        .latest(latest_q), .code_sum(code_sum_q), .sum_valid(sum_valid_q), .fine(fine_q),
        .fine_whole(fine_whole_q), .acquire(acquire_q));

    // a third path for the gear and the sequencer's controls, with codes of its own
    logic [5:0] gear_code = 6'd32;
    logic [5:0] latest_g;
    logic [7:0] code_sum_g, fine_g, fine_whole_g;
    logic sum_valid_g, acquire_g;

    integral #(.FINE(8'd100)) gear (
        .ref_clk(ref_clk), .rst_n(rst_n), .code(gear_code), .code_valid(code_valid),
        .hold(hold), .load(load), .rearm(rearm), .fine_preset(8'd60), .fraction_preset(16'h8000),
        .latest(latest_g), .code_sum(code_sum_g), .sum_valid(sum_valid_g), .fine(fine_g),
        .fine_whole(fine_whole_g), .acquire(acquire_g));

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
            $display("FAIL %s (fine %0d, acquire %b, gear path fine %0d, acquire %b)",
                     what, fine, acquire, fine_whole_g, acquire_g);
            failures++;
        end
    endtask

    // sum of the fine code over 256 reference cycles, in 1/256 LSB, and its lowest and highest value
    task automatic mean_fine(output int sum, output int lowest, output int highest);
        sum = 0;
        lowest = 255;
        highest = 0;
        repeat (256) begin
            @(posedge ref_clk);
            sum += fine;
            if (fine < lowest) lowest = fine;
            if (fine > highest) highest = fine;
        end
    endtask

    int start_sum, end_sum, lowest, highest;

    // 64 conversions at one code, then the move of the mean fine code in LSB times direction
    task automatic step_response(input logic [5:0] level, input int direction, input string what);
        mean_fine(start_sum, lowest, highest);
        code = level;
        convert(64);
        code = 6'd32;
        convert(4);
        mean_fine(end_sum, lowest, highest);
        check(what, direction * (end_sum - start_sum) >= 3 * 256 && direction * (end_sum - start_sum) <= 5 * 256);
    endtask

    // A few conversions at one code move the accumulator by a fraction of an LSB. The mean fine
    // code must land within 1/64 LSB of the expected value, toggling between n and n + 1 only.
    task automatic fractional_step(input logic [5:0] level, input int conversions, input int expected,
                                   input string what);
        code = level;
        convert(conversions);
        code = 6'd32;
        convert(4);
        mean_fine(end_sum, lowest, highest);
        $display("     mean fine code %0.4f, expected %0.4f", end_sum / 256.0, expected / 256.0);
        check({what, ": mean within 1/64 LSB"}, end_sum >= expected - 4 && end_sum <= expected + 4);
        check({what, ": fine code toggles between n and n + 1"},
              lowest == expected / 256 && highest == expected / 256 + 1);
    endtask

    int first_whole, last_whole;

    initial begin
        repeat (3) @(posedge ref_clk);
        rst_n = 1'b1;

        // mid-scale codes hold the preset and leave acquisition
        convert(8);
        check("mid-scale holds the preset", fine == 8'd100);
        check("acquisition ends inside the window", !acquire);

        // the preset fraction dithers the fine code between 100 and 101 to a mean of 100.25
        begin
            int quarter_sum;
            bit quarter_in_range;
            quarter_sum = 0;
            quarter_in_range = 1;
            repeat (256) begin
                @(posedge ref_clk);
                quarter_sum += fine_q;
                quarter_in_range &= (fine_q == 8'd100 || fine_q == 8'd101);
            end
            check("preset fraction gives its mean", quarter_sum == 100 * 256 + 64);
            check("preset fraction toggles one LSB", quarter_in_range);
        end

        // Each code LSB above mid-scale for one conversion enters four averages at 2^-7 / 4 each:
        // 10 conversions at code 40 take 10 * 8 * 4 / 512 = 0.625 LSB off, leaving 99.375, and
        // 7 conversions at code 27 put 7 * 5 * 4 / 512 = 0.2734375 LSB back, giving 99.6484375.
        fractional_step(6'd40, 10, 99 * 256 + 96, "10 conversions at code 40 from 100");
        fractional_step(6'd27, 7, 99 * 256 + 166, "7 conversions at code 27 from 99.375");

        // a code 8 above mid-scale is a slow oscillator: 8 * 2^-7 = 0.0625 LSB less capacitance a conversion
        step_response(6'd40, -1, "high code lowers the fine code by 4 LSB in 64 conversions");
        step_response(6'd24, 1, "low code raises the fine code by 4 LSB in 64 conversions");

        // The gear path left acquisition with the others. Re-armed, a saturated converter (code 0,
        // a full deviation of 128 quarter codes) moves it 8 LSB a conversion, 32 times the normal gain,
        // until the average is back inside the window.
        check("gear path out of acquisition before re-arm", !acquire_g && fine_whole_g == 8'd100);
        @(posedge ref_clk) rearm <= 1'b1;
        @(posedge ref_clk) rearm <= 1'b0;
        #1 check("re-arm raises the gear", acquire_g);
        gear_code = 6'd0;
        convert(4);
        first_whole = fine_whole_g;
        convert(4);
        last_whole = fine_whole_g;
        $display("     saturated code: %0d to %0d in 4 conversions", first_whole, last_whole);
        check("fast gear moves 8 LSB a conversion at a saturated code", last_whole - first_whole == 32);
        check("fast gear stays on while saturated", acquire_g);
        gear_code = 6'd32;
        convert(8);
        check("fast gear ends once the average is inside the window", !acquire_g);

        // the normal gear at the same saturated code: 0.25 LSB a conversion
        gear_code = 6'd0;
        convert(4);
        first_whole = fine_whole_g;
        convert(8);
        last_whole = fine_whole_g;
        $display("     saturated code after acquisition: %0d to %0d in 8 conversions", first_whole, last_whole);
        check("normal gear moves 2 LSB in 8 conversions at a saturated code", last_whole - first_whole == 2);

        // hold freezes the accumulator, load takes the presets
        hold = 1'b1;
        first_whole = fine_whole_g;
        convert(8);
        check("hold freezes the accumulator", fine_whole_g == first_whole);
        gear_code = 6'd32;
        convert(4);
        hold = 1'b0;
        @(posedge ref_clk) load <= 1'b1;
        @(posedge ref_clk) load <= 1'b0;
        convert(4);
        end_sum = 0;
        repeat (256) begin
            @(posedge ref_clk);
            end_sum += fine_g;
        end
        check("load takes the presets 60 and one half", fine_whole_g == 8'd60 && end_sum == 60 * 256 + 128);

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
