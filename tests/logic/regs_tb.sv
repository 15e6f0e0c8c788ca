`timescale 1ns / 1ps

// Self-checking bench of the register block
module regs_tb;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic [20:0] fcw = 21'd1946419;
    logic        helper_active = 1'b0;

    logic        relock_enable, search_enable, calibrate_enable, control_written;
    logic [4:0]  coarse_preset;
    logic [7:0]  fine_preset;
    logic [15:0] fraction_preset;
    logic        gain_load;
    logic [13:0] gain_value;
    logic [20:0] word, word_fb;
    logic        word_strobe, word_bad, near_integer;

    int failures = 0;
    int strobes = 0;
    int gain_loads = 0;

    regs dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .reg_we(reg_we), .reg_addr(reg_addr),
        .reg_wdata(reg_wdata), .fcw(fcw), .helper_active(helper_active),
        .relock_enable(relock_enable), .search_enable(search_enable),
        .calibrate_enable(calibrate_enable), .control_written(control_written),
        .coarse_preset(coarse_preset), .fine_preset(fine_preset),
        .fraction_preset(fraction_preset), .gain_load(gain_load), .gain_value(gain_value),
        .word(word), .word_strobe(word_strobe), .word_bad(word_bad),
        .near_integer(near_integer), .word_fb(word_fb)
    );

    always #3.3335 ref_clk = ~ref_clk;

    always @(posedge ref_clk) begin
        if (word_strobe === 1'b1)
            strobes++;
        if (gain_load === 1'b1)
            gain_loads++;
    end

    task automatic check(input string what, input bit ok);
        if (ok)
            $display("PASS %s", what);
        else begin
            $display("FAIL %s (word %0d, bad %b, fb word %0d)", what, word, word_bad, word_fb);
            failures++;
        end
    endtask

    task automatic write(input logic [3:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_we    = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_we    = 1'b0;
        reg_wdata = 16'hdead;
        repeat (3) @(negedge ref_clk);
    endtask

    task automatic load_word(input logic [20:0] value);
        fcw = value;
        write(4'h1, 16'h0000);
        fcw = 21'h15a5a5;
    endtask

    logic [20:0] fb_before_fall;

    initial begin
        repeat (3) @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (4) @(negedge ref_clk);

        // reset
        check("word taken from the port after reset", word == 21'd1946419 && !word_bad);
        check("no strobe for the load after reset", strobes == 0);
        check("presets and controls from the parameters",
              coarse_preset == 5'd16 && fine_preset == 8'd128 && fraction_preset == 16'd0
              && {calibrate_enable, search_enable, relock_enable} == 3'b111);

        // the port is read only on a strobe
        fcw = 21'd1920000;
        repeat (4) @(negedge ref_clk);
        check("port ignored without a strobe", word == 21'd1946419);

        // range ends
        load_word(21'd1900544);
        check("lowest word 1900544 accepted", word == 21'd1900544 && !word_bad && strobes == 1);
        load_word(21'd1996685);
        check("highest word 1996685 accepted", word == 21'd1996685 && !word_bad && strobes == 2);
        load_word(21'd1900543);
        check("word 1900543 flagged and the old word kept", word == 21'd1996685 && word_bad && strobes == 2);
        load_word(21'd1996686);
        check("word 1996686 flagged and the old word kept", word == 21'd1996685 && word_bad && strobes == 2);
        load_word(21'h1fffff);
        check("word with bit 20 set flagged", word == 21'd1996685 && word_bad);
        load_word(21'd1933312);
        check("a good word clears the flag", word == 21'd1933312 && !word_bad && strobes == 3);

        // near an integer: within 1024 of a whole word
        load_word(21'd1900544 + 21'd1024);
        check("29 + 2^-6 is near an integer", near_integer);
        load_word(21'd1900544 + 21'd1025);
        check("29 + 2^-6 + 2^-16 is not", !near_integer);
        load_word(21'd1966080 - 21'd1024);
        check("30 - 2^-6 is near an integer", near_integer);
        load_word(21'd1966080 - 21'd1025);
        check("30 - 2^-6 - 2^-16 is not", !near_integer);

        // helper word toward the middle of the range, on the falling edge
        load_word(21'd1900544 + 21'd128);
        @(posedge ref_clk) helper_active <= 1'b1;
        #0.5 fb_before_fall = word_fb;
        @(negedge ref_clk);
        #0.5;
        check("helper word launched on the falling edge",
              fb_before_fall == 21'd1900544 + 21'd128 && word_fb == 21'd1900544 + 21'd128 + 21'd4096);
        load_word(21'd1966080 + 21'd500);
        check("helper of 30 + 500/65536 lies 2^-4 below", word_fb == 21'd1966080 + 21'd500 - 21'd4096);
        helper_active = 1'b0;
        @(negedge ref_clk);
        check("word back without the helper", word_fb == 21'd1966080 + 21'd500);

        // registers
        write(4'h2, 16'h2a00);
        check("gain write loads the LMS", gain_value == 14'h2a00 && gain_loads == 1);
        write(4'h0, 16'h0002);
        check("control write", {calibrate_enable, search_enable, relock_enable} == 3'b010);
        write(4'h3, 16'h0009);
        write(4'h4, 16'h0050);
        write(4'h5, 16'h8000);
        check("presets written", coarse_preset == 5'd9 && fine_preset == 8'h50 && fraction_preset == 16'h8000);
        check("no stray strobe", strobes == 9 && gain_loads == 1);

        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "regs bench failed");
        $finish;
    end

endmodule
