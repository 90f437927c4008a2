`timescale 1ns / 1ps

module gloss_cal #(
    parameter int CLOCK_NS = 100,
    parameter int TAU_NS = 300
) (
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

    // wait before the decision on bit k, in clock cycles
    // W_k = ceil((k + 3) ln2 TAU / CLOCK) + 1 leaves an eighth of the 2^k LSB step at the
    // comparator input low-pass, and the tails of all steps together below a quarter LSB.
    // TAU is the slowest corner of that low-pass.
    function automatic int wait_cycles(input int index);
        longint numerator;
        longint denominator;
        numerator = (longint'(index) + 64'd3) * 64'd693147 * longint'(TAU_NS);
        denominator = 64'd1000000 * longint'(CLOCK_NS);
        return int'((numerator + denominator - 1) / denominator) + 1;
    endfunction

    localparam int COUNT_BITS = $clog2(wait_cycles(6));
    localparam logic [6:0] MIDSCALE = 7'd64;

    // cal synchroniser and edge detect
    // The user holds cal high until cal_done falls, and keeps the RF source idle until
    // cal_done rises again. An edge during a calibration restarts it.
    logic [2:0] cal_sync;
    logic       cal_rise;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) cal_sync <= '0;
        else cal_sync <= {cal_sync[1:0], cal};
    end

    assign cal_rise = cal_sync[1] & ~cal_sync[2];

    // search state
    logic                  busy;
    logic [1:0]            search;
    logic [2:0]            bit_index;
    logic [COUNT_BITS-1:0] count;
    logic [8:0]            sum;
    logic                  keep;
    logic [6:0]            decided;
    logic [8:0]            total;
    logic [6:0]            mean;

    // cmp = 0 means vout is below vrep_out with straight inputs; swap inverts it
    assign keep = (cmp == swap);
    assign decided = keep ? code : code & ~(7'd1 << bit_index);

    // rounded mean of the four codes, which sum to at most 508
    assign total = sum + 9'(decided);
    assign mean = 7'((total + 9'd2) >> 2);

    function automatic logic [COUNT_BITS-1:0] load_count(input logic [2:0] index);
        return COUNT_BITS'(wait_cycles(int'(index)) - 1);
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= MIDSCALE;
            half <= 1'b0;
            swap <= 1'b0;
            strobe <= 1'b0;
            cal_done <= 1'b0;
            busy <= 1'b0;
            search <= 2'd0;
            bit_index <= 3'd6;
            count <= '0;
            sum <= '0;
        end else if (cal_rise) begin
            code <= MIDSCALE;
            half <= 1'b1;
            swap <= 1'b0;
            strobe <= 1'b0;
            cal_done <= 1'b0;
            busy <= 1'b1;
            search <= 2'd0;
            bit_index <= 3'd6;
            count <= load_count(3'd6);
            sum <= '0;
        end else if (busy) begin
            if (strobe) begin
                strobe <= 1'b0;
                if (bit_index != 3'd0) begin
                    code <= decided | (7'd1 << (bit_index - 3'd1));
                    bit_index <= bit_index - 3'd1;
                    count <= load_count(bit_index - 3'd1);
                end else if (search != 2'd3) begin
                    // next search
                    // The inputs go straight, swapped, swapped, straight. Both orders are then
                    // centred on the same instant, which cancels a linear drift of the null.
                    sum <= total;
                    code <= MIDSCALE;
                    swap <= (search != 2'd2);
                    search <= search + 2'd1;
                    bit_index <= 3'd6;
                    count <= load_count(3'd6);
                end else begin
                    code <= mean;
                    half <= 1'b0;
                    swap <= 1'b0;
                    cal_done <= 1'b1;
                    busy <= 1'b0;
                end
            end else if (count == '0) begin
                strobe <= 1'b1;
            end else begin
                count <= count - 1'b1;
            end
        end
    end

endmodule
