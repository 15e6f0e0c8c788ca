`timescale 1ns / 1ps

// Behavioural divider, DTC, detector and converter timing, for the loop run on behavioural blocks.
// Not synthesisable: delays stand for the transistor blocks that replace it.
//   din[0] vco, din[1] ref, din[2] cmp_raw, din[6:3] p, din[14:7] dtc_code, din[15] sample
//   dout[0] fb, dout[1] up, dout[2] dn, dout[3] track, dout[4] cmp
module behav_blocks #(
    parameter real DTC_DELAY0_PS = 150.0,
    parameter real DTC_LSB_PS = 1.333,
    parameter real RESET_DELAY_PS = 150.0,
    parameter real SAMPLE_DELAY_PS = 2000.0
) (
    input  logic [15:0] din,
    output logic [4:0]  dout
);
    logic vco, ref_clk, cmp_raw, sample;
    logic [3:0] p;
    logic [7:0] dtc_code;
    logic fb = 0, up = 0, dn = 0, track = 0, cmp = 0, refd = 0;
    integer count = 0, modulus = 30;

    assign {sample, dtc_code, p, cmp_raw, ref_clk, vco} = din;
    assign dout = {cmp, track, dn, up, fb};

    // multi-modulus divider and DTC
    always @(posedge vco) begin
        count = count + 1;
        // p is read a few cycles into each division cycle, after the logic has launched it on fb
        if (count == 8)
            modulus = $isunknown(p) ? 30 : 16 + p;
        if (count >= modulus) begin
            count = 0;
            fb <= #((DTC_DELAY0_PS + DTC_LSB_PS * dtc_code) / 1000.0) 1'b1;
            fb <= #((DTC_DELAY0_PS + DTC_LSB_PS * dtc_code + 1500.0) / 1000.0) 1'b0;
        end
    end

    // tri-state detector with delayed reset
    always @(posedge ref_clk) up <= 1'b1;
    always @(posedge fb) dn <= 1'b1;
    always @(posedge (up & dn)) begin
        up <= #(RESET_DELAY_PS / 1000.0) 1'b0;
        dn <= #(RESET_DELAY_PS / 1000.0) 1'b0;
    end

    // converter timing: delayed reference, tracking and comparator latch
    always @(posedge ref_clk) refd <= #(SAMPLE_DELAY_PS / 1000.0) 1'b1;
    always @(negedge ref_clk) refd <= #(SAMPLE_DELAY_PS / 1000.0) 1'b0;
    always @(posedge refd) begin
        cmp <= cmp_raw;
        track <= sample;
    end
endmodule
