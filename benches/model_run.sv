`timescale 1ns / 1ps

module gloss_model_run #(
    parameter real K = 0.90,
    parameter real F_BIAS_HZ = 8.0e6,
    parameter real VOV = 0.20,
    parameter real GAIN = 17.2,
    parameter real TRIM_STEP = 0.16e-3,
    parameter real OFFSET = 0.0,
    parameter real VREP = 0.33,
    parameter real TAU_OUT_NS = 60.0,
    parameter real TAU_CMP_NS = 250.0,
    parameter real AMPLITUDE = 0.1,
    parameter real FREQUENCY = 2.0e9,
    parameter int  CODE = 64,
    parameter int  FROM_NS = 950,
    parameter int  TO_NS = 1200
);

    real        amplitude = AMPLITUDE;
    real        frequency = FREQUENCY;
    logic [6:0] code = 7'(CODE);
    logic       low = 1'b0;
    real        vout;
    real        vrep_out;
    logic       cmp;

    gloss_afe_model #(
        .K(K), .F_BIAS_HZ(F_BIAS_HZ), .VOV(VOV), .GAIN(GAIN), .TRIM_STEP(TRIM_STEP),
        .OFFSET(OFFSET), .VREP(VREP), .TAU_OUT_NS(TAU_OUT_NS), .TAU_CMP_NS(TAU_CMP_NS)
    ) afe (
        .amplitude(amplitude), .frequency(frequency), .code(code), .half(low), .swap(low),
        .strobe(low), .vout(vout), .vrep_out(vrep_out), .cmp(cmp)
    );

    // mean of vout - vrep_out over the window of the transistor run, rf on from zero
    real sum = 0.0;

    initial begin
        #(FROM_NS);
        repeat (TO_NS - FROM_NS) begin
            #1;
            sum += vout - vrep_out;
        end
        $display("model_out = %.9e", sum / real'(TO_NS - FROM_NS));
        $display("model_rep = %.9e", vrep_out);
        $finish;
    end

endmodule
