`timescale 1ns / 1ps

// Behavioural multi-modulus divider for the settling run, timed like circuits/mmd.sp
module loop_divider #(
    parameter real LATENCY_PS = 800.0,
    parameter int READ_COUNT = 14,
    parameter int HIGH_COUNT = 10
) (
    input  logic       vco,
    input  logic [3:0] p,
    output logic       div
);
    integer count = 0, modulus = 30;

    initial div = 1'b0;

    // The modulus is read well into the cycle, as the last cells of the chain read it, so a p
    // launched from the feedback edge of this cycle sets this cycle's count.
    always @(posedge vco) begin
        count = count + 1;
        if (count == READ_COUNT)
            modulus = $isunknown(p) ? 30 : 16 + p;
        if (count == HIGH_COUNT)
            div <= #(LATENCY_PS / 1000.0) 1'b0;
        if (count >= modulus) begin
            count = 0;
            div <= #(LATENCY_PS / 1000.0) 1'b1;
        end
    end
endmodule
