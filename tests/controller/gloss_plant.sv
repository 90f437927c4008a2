`timescale 1ns / 1ps

module gloss_plant #(
    parameter real TAU_NS = 300.0,
    parameter real STEP_NS = 5.0,
    parameter real DECIDE_NS = 90.0
) (
    input  logic [6:0] code,
    input  logic       half,
    input  logic       swap,
    input  logic       strobe,
    output logic       cmp
);

    // null position and comparator offset, in LSB, set by the testbench
    real null_lsb = 64.0;
    real offset_lsb = 0.0;

    // vout - vrep_out in LSB
    // A higher code pulls VGR down and raises it. The half-LSB cell pulls VGD down and lowers it.
    real target;
    real filtered = 0.0;

    always @* target = real'(code) - 0.5 * real'(half) - null_lsb;

    // comparator input low-pass, ahead of the swap switches
    initial begin
        forever begin
            #(STEP_NS);
            if ((^{code, half}) !== 1'bx)
                filtered = filtered + (target - filtered) * (1.0 - $exp(-STEP_NS / TAU_NS));
        end
    end

    // The latch output reads x from the strobe edge until DECIDE_NS later, so a controller
    // that samples before the next clock edge sees x.
    initial cmp = 1'bx;

    logic decision;

    always @(posedge strobe) begin
        decision = swap ? (offset_lsb - filtered > 0.0) : (filtered + offset_lsb > 0.0);
        cmp = 1'bx;
        #(DECIDE_NS) cmp = decision;
    end

endmodule
