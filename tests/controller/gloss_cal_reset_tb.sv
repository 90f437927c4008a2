`timescale 1ns / 1ps

module gloss_cal_reset_tb;

    localparam real CLOCK_NS = 100.0;
    localparam int CYCLE_LIMIT = 2000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cal = 1'b0;
    logic       cmp = 1'b0;
    logic [6:0] code;
    logic       half;
    logic       swap;
    logic       strobe;
    logic       cal_done;

    gloss_cal dut (
        .clk(clk), .rst_n(rst_n), .cal(cal), .cmp(cmp),
        .code(code), .half(half), .swap(swap), .strobe(strobe), .cal_done(cal_done)
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    // watchdog
    initial begin
        repeat (CYCLE_LIMIT) @(posedge clk);
        $fatal(1, "timeout: the bench did not finish within %0d clock cycles", CYCLE_LIMIT);
    end

    int checked_bits = 0;
    int unknown_outputs = 0;
    int phase_checked;
    int phase_unknown;

    // every output bit against x and z
    task automatic check_outputs();
        logic [10:0] outputs;
        outputs = {code, half, swap, strobe, cal_done};
        for (int index = 0; index < 11; index++) begin
            phase_checked++;
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) phase_unknown++;
        end
    endtask

    // check twice a cycle, 1 ns after each clock edge
    task automatic check_cycles(input int cycles);
        repeat (2 * cycles) begin
            @(clk);
            #1 check_outputs();
        end
    endtask

    task automatic begin_phase();
        phase_checked = 0;
        phase_unknown = 0;
    endtask

    task automatic end_phase(input string name);
        checked_bits += phase_checked;
        unknown_outputs += phase_unknown;
        $display("%s %-24s cmp %b checked %0d unknown %0d", phase_unknown == 0 ? "pass" : "FAIL",
                 name, cmp, phase_checked, phase_unknown);
    endtask

    // rst_n asserted and released 30 ns after an edge, checked at once, while held and after
    task automatic pulse_reset(input string name);
        @(posedge clk);
        #30 rst_n = 1'b0;
        begin_phase();
        #1 check_outputs();
        check_cycles(5);
        end_phase({name, "_held"});
        @(posedge clk);
        #30 rst_n = 1'b1;
        begin_phase();
        #1 check_outputs();
        check_cycles(10);
        end_phase({name, "_released"});
    endtask

    // cal raised 30 ns after an edge, checked up to the edge that reads cmp at the first strobe
    task automatic calibrate_to_first_strobe(input string name);
        @(posedge clk);
        #30 cal = 1'b1;
        begin_phase();
        while (strobe !== 1'b1 && phase_checked < 11 * 2 * 100) begin
            @(clk);
            #1 check_outputs();
            if (half === 1'b1) cal = 1'b0;
        end
        if (strobe !== 1'b1) $fatal(1, "%s: no strobe within 100 cycles", name);
        @(negedge clk);
        #1 check_outputs();
        end_phase(name);
    endtask

    // a whole calibration and some cycles past it
    task automatic calibrate_through(input string name);
        int strobes;
        strobes = 0;
        @(posedge clk);
        #30 cal = 1'b1;
        begin_phase();
        repeat (2 * 470) begin
            @(clk);
            #1 check_outputs();
            if (half === 1'b1) cal = 1'b0;
            if (clk && strobe === 1'b1) strobes++;
        end
        if (strobes != 28 || cal_done !== 1'b1)
            $fatal(1, "%s: %0d strobes, cal_done %b", name, strobes, cal_done);
        end_phase(name);
    endtask

    initial begin
        // outputs are unknown from power-up until the first reset
        repeat (3) @(posedge clk);
        pulse_reset("power_up");

        // cmp known at either level
        calibrate_through("calibration");
        pulse_reset("after_calibration");
        cmp = 1'b1;
        pulse_reset("reset");
        calibrate_through("calibration");

        // cmp unknown, as the comparator latch starts
        cmp = 1'bx;
        pulse_reset("reset");
        calibrate_to_first_strobe("to_first_strobe");
        pulse_reset("during_search");

        $display("checked_bits = %0d", checked_bits);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
