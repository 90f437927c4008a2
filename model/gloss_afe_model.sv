`timescale 1ns / 1ps

module gloss_afe_model #(
    parameter real K = 0.90,
    parameter real F_BIAS_HZ = 8.0e6,
    parameter real VOV = 0.20,
    parameter int  M = 1,
    parameter real GAIN = 17.2,
    parameter real TRIM_STEP = 0.16e-3,
    parameter real OFFSET = 0.0,
    parameter real VREP = 0.33,
    parameter real TAU_OUT_NS = 60.0,
    parameter real TAU_CMP_NS = 250.0,
    parameter real CMP_OFFSET = 0.0,
    parameter real DECIDE_NS = 10.0,
    parameter real STEP_NS = 1.0
) (
    input  real        amplitude,
    input  real        frequency,
    input  logic [6:0] code,
    input  logic       half,
    input  logic       swap,
    input  logic       strobe,
    output real        vout,
    output real        vrep_out,
    output logic       cmp
);

    // mismatch of the part, which a testbench may set before it runs
    real offset = OFFSET;
    real cmp_offset = CMP_OFFSET;

    // coupling through Cc, high-passed by the gate bias
    real k;
    real gate;

    assign k = K * (frequency / F_BIAS_HZ) / $sqrt(1.0 + (frequency / F_BIAS_HZ) ** 2);
    assign gate = k * amplitude;

    // type III law: source-node rise of the rectifier branch
    // Past cutoff the root turns imaginary; the rise is then held at Vov.
    real root;
    real rise;

    assign root = VOV ** 2 - gate ** 2 / (2.0 * (M + 1));
    assign rise = (root > 0.0) ? VOV - $sqrt(root) : VOV;

    // trim: a higher code lowers the replica, the half-LSB cell lowers the rectifier
    real trim;
    real target;

    assign trim = $isunknown({code, half}) ? 0.0 : TRIM_STEP * (real'(code) - 64.0);
    assign target = GAIN * (rise + offset + trim - 0.5 * TRIM_STEP * real'(half === 1'b1));

    // output and comparator low-pass, first order each
    localparam real OUT_DECAY = $exp(-STEP_NS / TAU_OUT_NS);
    localparam real CMP_DECAY = $exp(-STEP_NS / TAU_CMP_NS);

    real difference;
    real filtered;

    initial begin
        difference = 0.0;
        filtered = 0.0;
        forever begin
            #(STEP_NS);
            difference = target + (difference - target) * OUT_DECAY;
            filtered = difference + (filtered - difference) * CMP_DECAY;
        end
    end

    assign vrep_out = VREP - trim;
    assign vout = vrep_out + difference;

    // strongarm and sr latch: the swap switches exchange the inputs behind the low-pass
    logic decision;

    assign decision = swap ? (cmp_offset - filtered > 0.0) : (filtered + cmp_offset > 0.0);

    initial cmp = 1'bx;

    always @(posedge strobe) cmp <= #(DECIDE_NS) decision;

endmodule
