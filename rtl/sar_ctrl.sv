`timescale 1ns / 1ps

// SAR sequencer for the 6-bit converter on the proportional node. The sample
// line is held for one reference cycle, the converter opens its switch 2 ns
// after the falling edge of sample, and six bit cycles follow MSB first with
// each comparison read one reference edge after its DAC word was set.
// Conversions start 8 or 9 cycles apart, picked by an LFSR, so that the
// sampled residue keeps moving at words that are multiples of 1/8.
module sar_ctrl #(
    parameter logic [15:0] SEED = 16'hace1
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       sample,
    output logic [5:0] dac,
    output logic [5:0] code,
    output logic       code_valid
);

    localparam logic [5:0] MSB_TRIAL = 6'd31;

    logic [15:0] lfsr;
    logic [3:0]  gap;
    logic        settle;
    logic [5:0]  trial_bit;
    logic [5:0]  decided;
    logic [5:0]  decided_with_cmp;
    logic [5:0]  next_bit;

    assign decided_with_cmp = cmp ? (decided | trial_bit) : decided;
    assign next_bit         = trial_bit >> 1;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr       <= SEED;
            gap        <= '0;
            sample     <= 1'b0;
            settle     <= 1'b0;
            trial_bit  <= '0;
            decided    <= '0;
            dac        <= MSB_TRIAL;
            code       <= 6'd32;
            code_valid <= 1'b0;
        end else begin
            code_valid <= 1'b0;

            // track for one cycle, 8 or 9 cycles apart
            if (gap == 0) begin
                sample <= 1'b1;
                gap    <= 4'd7 + {3'b000, lfsr[0]};
                lfsr   <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            end else begin
                sample <= 1'b0;
                gap    <= gap - 4'd1;
            end

            // The comparison 2 ns after the sampling edge is not valid, so
            // the first trial word is left in place for one more cycle.
            settle <= sample;
            if (settle) begin
                trial_bit <= 6'b100000;
                decided   <= '0;
            end

            // Each trial word has ones below the trial bit, because the
            // threshold of word w sits half an LSB above w. The code then
            // counts the thresholds below vp, and vp at vref converts to 32.
            if (trial_bit != 0) begin
                decided   <= decided_with_cmp;
                trial_bit <= next_bit;
                if (next_bit != 0) begin
                    dac <= decided_with_cmp | (next_bit - 6'd1);
                end else begin
                    dac        <= MSB_TRIAL;
                    code       <= decided_with_cmp;
                    code_valid <= 1'b1;
                end
            end
        end
    end

endmodule
