`timescale 1ns / 1ps

// Loop logic at a fixed fb offset, on the RTL or on the routed netlist
module gate_tb;

    localparam int PERIOD_PS = 6667;
    localparam int HIGH_PS   = 3333;
    localparam int START_PS  = 20000;

    // Inputs change inside the windows of flow/constraint.sdc: the register
    // port and the reset 1.0 ns after the ref edge, cmp 2.2 ns after it.
    localparam real INPUT_DELAY = 1.0;
    localparam real CMP_DELAY   = 2.2;

    localparam logic [3:0]  ADDRESS_CONTROL  = 4'h0;
    localparam logic [3:0]  ADDRESS_WORD     = 4'h1;
    localparam logic [3:0]  ADDRESS_GAIN     = 4'h2;
    localparam logic [3:0]  ADDRESS_COARSE   = 4'h3;
    localparam logic [3:0]  ADDRESS_FINE     = 4'h4;
    localparam logic [3:0]  ADDRESS_FRACTION = 4'h5;

    logic        ref_clk = 1'b0;
    logic        fb = 1'b0;
    logic        cmp = 1'b0;
    logic        rst_n = 1'b0;
    logic [20:0] fcw = 21'd1946419;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = 4'h0;
    logic [15:0] reg_wdata = 16'h0000;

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

    int          offset_ps;
    int          cycles;
    string       sdf;
    string       record_path;
    int          record;
    int          seed = 17;
    int          level = 32;
    int          ref_samples = 0;
    int          fb_samples = 0;
    bit          ref_done = 1'b0;
    bit          fb_done = 1'b0;

    realtime     ref_edge;
    realtime     fb_edge;
    realtime     ref_delay_min = 1.0e9;
    realtime     ref_delay_max = 0.0;
    realtime     fb_delay_min = 1.0e9;
    realtime     fb_delay_max = 0.0;

    vestigespur_logic dut (
        .ref_clk(ref_clk), .fb(fb), .cmp(cmp), .rst_n(rst_n), .fcw(fcw),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .p(p), .dtc_code(dtc_code), .coarse(coarse), .fine(fine), .dac(dac),
        .sample(sample), .hold(hold), .lock(lock), .lol(lol), .cal_status(cal_status)
    );

    // run settings
    initial begin
        if (!$value$plusargs("offset_ps=%d", offset_ps))
            $fatal(1, "gate_tb: no +offset_ps");
        if (!$value$plusargs("cycles=%d", cycles) || cycles < 100)
            $fatal(1, "gate_tb: no +cycles, or fewer than 100");
        if (!$value$plusargs("record=%s", record_path))
            $fatal(1, "gate_tb: no +record");
        if ($value$plusargs("sdf=%s", sdf))
            $sdf_annotate(sdf, dut);

        record = $fopen(record_path, "w");
        if (record == 0)
            $fatal(1, "gate_tb: cannot write %s", record_path);
        $fdisplay(record, "record %0d", offset_ps);
    end

    // clocks, each sampled 1 ps before its next rising edge
    initial begin
        #(START_PS / 1000.0);
        repeat (cycles) begin
            ref_clk = 1'b1;
            ref_edge = $realtime;
            #(HIGH_PS / 1000.0);
            ref_clk = 1'b0;
            #((PERIOD_PS - HIGH_PS - 1) / 1000.0);
            ref_samples++;
            $fdisplay(record, "ref %0d %h %h %h %h %h %h %h %h", ref_samples,
                      coarse, fine, dac, sample, hold, lock, lol, cal_status);
            #0.001;
        end
        ref_done = 1'b1;
    end

    initial begin
        #((START_PS + offset_ps) / 1000.0);
        repeat (cycles) begin
            fb = 1'b1;
            fb_edge = $realtime;
            #(HIGH_PS / 1000.0);
            fb = 1'b0;
            #((PERIOD_PS - HIGH_PS - 1) / 1000.0);
            fb_samples++;
            $fdisplay(record, "fb %0d %h %h", fb_samples, p, dtc_code);
            #0.001;
        end
        fb_done = 1'b1;
    end

    // clock-to-output delays, zero unless the SDF was annotated
    always @(sample) begin
        if (ref_samples > 0) begin
            if ($realtime - ref_edge < ref_delay_min) ref_delay_min = $realtime - ref_edge;
            if ($realtime - ref_edge > ref_delay_max) ref_delay_max = $realtime - ref_edge;
        end
    end

    always @(p) begin
        if (fb_samples > 0) begin
            if ($realtime - fb_edge < fb_delay_min) fb_delay_min = $realtime - fb_edge;
            if ($realtime - fb_edge > fb_delay_max) fb_delay_max = $realtime - fb_edge;
        end
    end

    // comparator on a level drawn at each sample
    // The level stays inside the lock window and varies by a few codes, so
    // the loop locks and the LMS gain keeps moving without reaching a clamp.
    always @(posedge ref_clk) begin
        #(CMP_DELAY);
        if (sample === 1'b1)
            level = 29 + $unsigned($random(seed)) % 7;
        cmp = level > dac;
    end

    // register writes
    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(posedge ref_clk);
        #(INPUT_DELAY);
        reg_we    = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        @(posedge ref_clk);
        #(INPUT_DELAY);
        reg_we    = 1'b0;
    endtask

    // Calibration only, no band search or relock. The word write restarts the
    // sequencer, which then closes the loop from the presets.
    initial begin
        repeat (4) @(posedge ref_clk);
        #(INPUT_DELAY);
        rst_n = 1'b1;
        repeat (3) @(posedge ref_clk);

        write_register(ADDRESS_CONTROL, 16'h0004);
        write_register(ADDRESS_GAIN, 16'd10803);
        write_register(ADDRESS_COARSE, 16'd21);
        write_register(ADDRESS_FINE, 16'd145);
        write_register(ADDRESS_FRACTION, 16'h4000);
        write_register(ADDRESS_WORD, 16'h0000);
    end

    initial begin
        wait (ref_done && fb_done);
        $fdisplay(record, "end %0d %0d", ref_samples, fb_samples);
        $fclose(record);
        $display("clock_to_output_ps ref %0d %0d fb %0d %0d",
                 $rtoi(ref_delay_min * 1000.0 + 0.5), $rtoi(ref_delay_max * 1000.0 + 0.5),
                 $rtoi(fb_delay_min * 1000.0 + 0.5), $rtoi(fb_delay_max * 1000.0 + 0.5));
        $finish;
    end

endmodule
