`timescale 1ns / 1ps

// the controller as ngspice's d_cosim runs it
// d_cosim in ngspice 45 compares each output change with rotating storage that it never
// initialises, so the first change of an output whose stale bytes equal the new value is
// dropped; cal_done then never rose in one settling run. Every output is driven high on the
// first clock edge and low on the second, while the supplies still ramp, so that storage
// holds a real value before the controller's own outputs pass. The steps follow clock edges
// because d_cosim cannot take back an output that Icarus makes between input events, after
// ngspice rejects a time step.
module gloss_cal_cosim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       cmp,
    output logic [6:0] code,
    output logic       half,
    output logic       swap,
    output logic       strobe,
    output logic       cal_done
);

    logic [6:0] core_code;
    logic       core_half;
    logic       core_swap;
    logic       core_strobe;
    logic       core_cal_done;

    gloss_cal controller (
        .clk,
        .rst_n,
        .cal,
        .cmp,
        .code(core_code),
        .half(core_half),
        .swap(core_swap),
        .strobe(core_strobe),
        .cal_done(core_cal_done)
    );

    // output priming
    logic [1:0] phase = 2'd0;

    always_ff @(posedge clk) begin
        if (phase != 2'd3) phase <= phase + 2'd1;
    end

    always_comb begin
        case (phase)
            2'd1: {code, half, swap, strobe, cal_done} = '1;
            2'd3: {code, half, swap, strobe, cal_done} =
                {core_code, core_half, core_swap, core_strobe, core_cal_done};
            default: {code, half, swap, strobe, cal_done} = '0;
        endcase
    end

endmodule
