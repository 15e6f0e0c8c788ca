`timescale 1ns / 1ps

// Self-checking bench of lock detection, loss-of-lock and the reference watchdog
module lock_detect_tb;

    logic       ref_clk = 1'b0;
    logic       fb = 1'b0;
    logic       ref_running = 1'b1;
    logic       rst_n = 1'b0;
    logic       arm = 1'b0;
    logic       clear = 1'b0;
    logic [7:0] code_sum = 8'd128;
    logic       sum_valid = 1'b0;
    logic [7:0] fine_whole = 8'd128;

    logic       locked, lost, fine_near_end, lock, lol;
    int         failures = 0;
    int         lost_pulses = 0;

    lock_detect dut (
        .ref_clk(ref_clk), .ref_rst_n(rst_n), .fb(fb), .fb_rst_n(rst_n),
        .arm(arm), .clear(clear), .code_sum(code_sum), .sum_valid(sum_valid),
        .fine_whole(fine_whole), .locked(locked), .lost(lost),
        .fine_near_end(fine_near_end), .lock(lock), .lol(lol)
    );

    // fb a little slower than ref, so the watchdog sees unrelated clocks
    always #3.3335 if (ref_running) ref_clk = ~ref_clk;
    always #3.4 fb = ~fb;

    always @(posedge ref_clk)
        if (lost === 1'b1)
            lost_pulses++;

    task automatic check(input string what, input bit ok);
        if (ok)
            $display("PASS %s", what);
        else begin
            $display("FAIL %s (lock %b, lol %b, losses %0d)", what, lock, lol, lost_pulses);
            failures++;
        end
    endtask

    // running averages, in quarter codes
    task automatic convert(input logic [7:0] value, input int count);
        repeat (count) begin
            @(negedge ref_clk);
            code_sum  = value;
            sum_valid = 1'b1;
            @(negedge ref_clk);
            sum_valid = 1'b0;
            repeat (6) @(negedge ref_clk);
        end
    endtask

    task automatic disarm;
        @(negedge ref_clk) arm = 1'b0;
        @(negedge ref_clk) arm = 1'b1;
    endtask

    // a run inside the window broken by one average just outside it
    task automatic broken_run(input logic [7:0] steady, input logic [7:0] stray, input string level);
        disarm();
        convert(steady, 10);
        convert(stray, 1);
        convert(steady, 15);
        check({"an average of ", level, " restarts the count"}, !lock);
        convert(steady, 1);
        check("lock 16 averages after it", lock && lost_pulses == 0);
    endtask

    task automatic pulse_clear;
        @(negedge ref_clk) clear = 1'b1;
        @(negedge ref_clk) clear = 1'b0;
    endtask

    initial begin
        repeat (3) @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (3) @(negedge ref_clk);

        // averages ignored until armed
        convert(8'd128, 20);
        check("no lock while disarmed", !lock);
        arm = 1'b1;

        // 16 averages inside the window, which spans codes 16 to 48
        convert(8'd192, 15);
        check("no lock after 15 averages inside", !lock);
        convert(8'd64, 1);
        check("lock after 16 averages inside, ends of the window included", lock && !lol);
        broken_run(8'd160, 8'd193, "48.25");
        broken_run(8'd96, 8'd63, "15.75");

        // Loss needs 8 averages in a row beyond the loss window, which spans codes 8 to 56.
        convert(8'd31, 7);
        convert(8'd128, 1);
        check("7 averages below the loss window keep lock", lock && lost_pulses == 0);
        convert(8'd32, 8);
        convert(8'd224, 8);
        check("8 averages between the windows keep lock, ends of the loss window included",
              lock && lost_pulses == 0);
        convert(8'd225, 8);
        check("8 averages above the loss window lose lock", !lock && lol && lost_pulses == 1);
        convert(8'd128, 16);
        check("lock returns and loss-of-lock stays", lock && lol);
        convert(8'd31, 8);
        check("8 averages below the loss window lose lock", !lock && lol && lost_pulses == 2);
        convert(8'd128, 16);
        pulse_clear();
        check("clear ends loss-of-lock", lock && !lol);

        // fine code within 4 LSB of an end
        fine_whole = 8'd4;
        repeat (4) @(negedge ref_clk);
        check("fine code 4 keeps lock", lock && !lol);
        fine_whole = 8'd3;
        repeat (4) @(negedge ref_clk);
        check("fine code 3 loses lock", !lock && lol && lost_pulses == 3);
        fine_whole = 8'd251;
        pulse_clear();
        convert(8'd128, 16);
        check("fine code 251 keeps lock", lock && !lol);
        fine_whole = 8'd252;
        repeat (4) @(negedge ref_clk);
        check("fine code 252 loses lock", !lock && lol && lost_pulses == 4);
        fine_whole = 8'd128;

        // a commanded change is no loss
        pulse_clear();
        convert(8'd128, 16);
        disarm();
        check("disarming drops lock without loss-of-lock", !lock && !lol && lost_pulses == 4);

        // reference lost for 2 us, with fb running
        convert(8'd128, 16);
        ref_running = 1'b0;
        #2000;
        check("no reference: lock drops and loss-of-lock rises", !lock && lol);
        ref_running = 1'b1;
        convert(8'd128, 2);
        check("reference back: loss-of-lock stays", lol && lost_pulses == 5);
        convert(8'd128, 16);
        check("lock returns with the reference", lock);

        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "lock_detect bench failed");
        $finish;
    end

endmodule
