`timescale 1ns / 1ps

// Register block on the reference clock. Writes are sampled once and then
// decoded. The frequency word is taken whole from the fcw port after reset
// and on every write to its strobe address, range-checked, and launched into
// the feedback domain on the falling edge of ref, half a cycle away from the
// feedback edges that coincide with ref in lock.
module regs #(
    parameter logic [20:0] FCW      = 21'd1933312,
    parameter logic [4:0]  COARSE   = 5'd16,
    parameter logic [7:0]  FINE     = 8'd128,
    parameter logic [15:0] FRACTION = 16'd0,
    parameter logic [2:0]  CONTROL  = 3'b111,
    parameter logic [20:0] WORD_MIN = 21'd1900544,
    parameter logic [20:0] WORD_MAX = 21'd1996685
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic [20:0] fcw,
    input  logic        helper_active,
    output logic        relock_enable,
    output logic        search_enable,
    output logic        calibrate_enable,
    output logic        control_written,
    output logic [4:0]  coarse_preset,
    output logic [7:0]  fine_preset,
    output logic [15:0] fraction_preset,
    output logic        gain_load,
    output logic [13:0] gain_value,
    output logic [20:0] word,
    output logic        word_strobe,
    output logic        word_bad,
    output logic        near_integer,
    output logic [20:0] word_fb
);

    localparam logic [3:0] ADDRESS_CONTROL  = 4'h0;
    localparam logic [3:0] ADDRESS_WORD     = 4'h1;
    localparam logic [3:0] ADDRESS_GAIN     = 4'h2;
    localparam logic [3:0] ADDRESS_COARSE   = 4'h3;
    localparam logic [3:0] ADDRESS_FINE     = 4'h4;
    localparam logic [3:0] ADDRESS_FRACTION = 4'h5;

    // Within 2^-6 of an integer the helper word sits 2^-4 toward the middle
    // of the range, so its fraction stays at least 3/64 from an integer.
    localparam logic [20:0] WORD_MIDDLE = 21'd1948614;
    localparam logic [15:0] NEAR        = 16'd1024;
    localparam logic [20:0] HELPER_STEP = 21'd4096;

    logic        write;
    logic [3:0]  address;
    logic [15:0] data;
    logic        first_load;
    logic        load_word;
    logic        in_range;
    logic [20:0] helper_word;

    // sampled write port
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            write   <= 1'b0;
            address <= '0;
            data    <= '0;
        end else begin
            write   <= reg_we;
            address <= reg_addr;
            data    <= reg_wdata;
        end
    end

    // control and presets
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            {calibrate_enable, search_enable, relock_enable} <= CONTROL;
            control_written <= 1'b0;
            coarse_preset   <= COARSE;
            fine_preset     <= FINE;
            fraction_preset <= FRACTION;
            gain_load       <= 1'b0;
            gain_value      <= '0;
        end else begin
            control_written <= write && address == ADDRESS_CONTROL;
            gain_load       <= write && address == ADDRESS_GAIN;
            if (write) begin
                case (address)
                    ADDRESS_CONTROL:  {calibrate_enable, search_enable, relock_enable} <= data[2:0];
                    ADDRESS_GAIN:     gain_value      <= data[13:0];
                    ADDRESS_COARSE:   coarse_preset   <= data[4:0];
                    ADDRESS_FINE:     fine_preset     <= data[7:0];
                    ADDRESS_FRACTION: fraction_preset <= data;
                    default: ;
                endcase
            end
        end
    end

    // frequency word, whole and range-checked
    assign load_word = first_load || (write && address == ADDRESS_WORD);
    assign in_range  = fcw >= WORD_MIN && fcw <= WORD_MAX;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            first_load  <= 1'b1;
            word        <= FCW;
            word_strobe <= 1'b0;
            word_bad    <= 1'b0;
        end else begin
            first_load  <= 1'b0;
            word_strobe <= 1'b0;
            if (load_word) begin
                word_bad <= !in_range;
                if (in_range) begin
                    word        <= fcw;
                    word_strobe <= !first_load;
                end
            end
        end
    end

    // helper word for calibration near an integer
    assign near_integer = word[15:0] <= NEAR || word[15:0] >= 16'(-NEAR);
    assign helper_word  = word < WORD_MIDDLE ? word + HELPER_STEP : word - HELPER_STEP;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            word_fb <= FCW;
        else
            word_fb <= helper_active ? helper_word : word;
    end

endmodule
