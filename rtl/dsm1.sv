`timescale 1ns / 1ps

// First-order modulator for the feedback divider. The accumulator runs two
// cycles ahead of the divider, which leaves the DTC scaling a pipeline stage
// and still registers each code on the edge that launches its modulus. The
// divider edge that ends a cycle is early by that cycle's residue times the
// oscillator period, which is what the DTC has to add back.
module dsm1 #(
    parameter logic [20:0] FCW = 21'd1933312
) (
    input  logic        fb,
    input  logic        rst_n,
    input  logic [20:0] fcw,
    output logic [3:0]  p,
    output logic [15:0] residue,
    output logic [15:0] residue_early
);

    logic [20:0] word;
    logic [4:0]  integer_part;
    logic [15:0] fraction;
    logic [15:0] residue_next;
    logic        carry_early;
    logic        carry_next;
    logic [15:0] sum;
    logic        sum_carry;

    // The word arrives from the falling edge of ref and is retimed here with
    // no logic in the half-cycle path.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n)
            word <= FCW;
        else
            word <= fcw;
    end

    assign integer_part = word[20:16];
    assign fraction     = word[15:0];
    assign {sum_carry, sum} = {1'b0, residue_early} + {1'b0, fraction};

    // early values belong two cycles ahead, next values one cycle ahead,
    // and the divider counts 29 in reset
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            residue_early    <= '0;
            carry_early      <= 1'b0;
            residue_next     <= '0;
            carry_next       <= 1'b0;
            residue          <= '0;
            p                <= 4'd13;
        end else begin
            residue_early    <= sum;
            carry_early      <= sum_carry;
            residue_next     <= residue_early;
            carry_next       <= carry_early;
            residue          <= residue_next;
            p                <= integer_part[3:0] + {3'b000, carry_next};
        end
    end

endmodule
