`timescale 1ns / 1ps

module gloss_cal_tb;

    localparam real CLOCK_NS = 100.0;
    localparam real TAU_NS = 300.0;
    localparam int TIMEOUT_CYCLES = 2000;

    // cal edge through the synchroniser, then two searches of seven trials and a strobe each
    function automatic int expected_cycles();
        int total = 3;
        for (int k = 0; k < 7; k++)
            total += 2 * (int'($ceil((k + 3) * $ln(2.0) * TAU_NS / CLOCK_NS)) + 2);
        return total;
    endfunction

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cal = 1'b0;
    logic       cmp;
    logic [6:0] code;
    logic       half;
    logic       swap;
    logic       strobe;
    logic       cal_done;

    gloss_cal dut (
        .clk(clk), .rst_n(rst_n), .cal(cal), .cmp(cmp),
        .code(code), .half(half), .swap(swap), .strobe(strobe), .cal_done(cal_done)
    );

    gloss_plant plant (
        .code(code), .half(half), .swap(swap), .strobe(strobe), .cmp(cmp)
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    int cycle = 0;
    always @(posedge clk) cycle++;

    // unknown outputs once reset has been asserted
    // Icarus 13 returns 1 from $isunknown on a concatenation, so the x test is a reduction.
    bit armed = 1'b0;
    int unknown_events = 0;

    always @(code or half or swap or strobe or cal_done or posedge clk) begin
        if (armed && (^{code, half, swap, strobe, cal_done}) === 1'bx) begin
            if (unknown_events == 0)
                $display("unknown output at %0d ns: code=%b half=%b swap=%b strobe=%b cal_done=%b",
                         $time, code, half, swap, strobe, cal_done);
            unknown_events++;
        end
    end

    // search codes seen at the pins
    // During a trial every bit below the trial bit is still zero, so the trial bit is the
    // lowest set bit of the code and the bit-0 decision closes a search.
    logic [6:0] search_code [2];

    always @(posedge clk) begin
        if (strobe && code[0]) search_code[swap] <= (cmp == swap) ? code : code - 7'd1;
    end

    int passed = 0;
    int failed = 0;

    task automatic judge(input string name, input bit ok, input string detail);
        if (ok) passed++;
        else failed++;
        $display("%-10s %s %s", name, detail, ok ? "pass" : "FAIL");
    endtask

    // Raise cal 30 ns after an edge and hold it until cal_done falls. The latency is the number
    // of clock edges until the search starts (half high, cal_done low).
    task automatic raise_cal(output int latency, output int start_cycle);
        @(posedge clk);
        #30 cal = 1'b1;
        start_cycle = cycle;
        latency = 0;
        do begin
            @(posedge clk);
            #1 latency++;
        end while (!(half && !cal_done) && latency < 10);
        cal = 1'b0;
    endtask

    task automatic wait_done(input int start_cycle, output int cycles);
        while (!cal_done && cycle - start_cycle < TIMEOUT_CYCLES) begin
            @(posedge clk);
            #1;
        end
        cycles = cycle - start_cycle;
    endtask

    function automatic string result_text(input real null_lsb, input real offset_lsb,
                                          input real residual, input real limit);
        return $sformatf("null=%7.2f offset=%+5.2f c1=%3d c2=%3d code=%3d residual=%+6.2f limit=%4.2f",
                         null_lsb, offset_lsb, search_code[0], search_code[1], code, residual, limit);
    endfunction

    // full calibration with the plant at null_lsb, judged on the applied code and its length
    task automatic calibrate(input string name, input real null_lsb, input real offset_lsb,
                             input int expect_cycles, output int cycles);
        int latency;
        int start_cycle;
        real residual;
        real limit;
        bit ok;

        plant.null_lsb = null_lsb;
        plant.offset_lsb = offset_lsb;
        search_code[0] = 'x;
        search_code[1] = 'x;
        raise_cal(latency, start_cycle);
        wait_done(start_cycle, cycles);

        residual = real'(code) - null_lsb;
        limit = (offset_lsb == 0.0) ? 0.5 : 1.0;
        ok = cal_done && latency <= 3 && (^{search_code[0], search_code[1]}) !== 1'bx
             && code == 7'(({1'b0, search_code[0]} + {1'b0, search_code[1]} + 8'd1) >> 1)
             && residual <= limit && residual >= -limit
             && cycles == expect_cycles;
        judge(name, ok, $sformatf("%s start=%0d cycles=%0d", result_text(null_lsb, offset_lsb, residual, limit),
                                  latency, cycles));
    endtask

    int fd;
    int full_cycles = expected_cycles();
    int measured_cycles;
    real null_lsb;
    real offset_lsb;
    string cases_path;

    initial begin
        int cycles;
        int count;
        int latency;
        int start_cycle;
        bit ok;

        if (!$value$plusargs("cases=%s", cases_path)) cases_path = "tests/cases/controller_nulls.txt";
        fd = $fopen(cases_path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", cases_path);

        // reset from power-up
        rst_n = 1'b0;
        #1 armed = 1'b1;
        repeat (5) @(posedge clk);
        #30 rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #1 judge("reset", code == 7'd64 && !half && !swap && !strobe && !cal_done,
                 $sformatf("code=%0d half=%b swap=%b strobe=%b cal_done=%b", code, half, swap, strobe, cal_done));

        // null and offset table, each calibration started while cal_done is high
        count = 0;
        while ($fscanf(fd, "%f %f\n", null_lsb, offset_lsb) == 2) begin
            count++;
            calibrate($sformatf("table%0d", count), null_lsb, offset_lsb, full_cycles, cycles);
            if (count == 1) measured_cycles = cycles;
        end
        $fclose(fd);

        // second calibration after a first, the null having moved
        calibrate("recal_a", 20.02, 0.0, full_cycles, cycles);
        calibrate("recal_b", 33.98, 0.3, full_cycles, cycles);

        // restart in the first search, then in the second
        for (int i = 0; i < 2; i++) begin
            plant.null_lsb = 90.98;
            plant.offset_lsb = 0.0;
            raise_cal(latency, start_cycle);
            repeat (i == 0 ? 100 : 300) @(posedge clk);
            calibrate($sformatf("restart%0d", i + 1), 41.02 + 10.0 * i, -0.3, full_cycles, cycles);
        end

        // reset in the second search, which clears the outputs at once and holds them until cal
        begin
            plant.null_lsb = 75.02;
            raise_cal(latency, start_cycle);
            repeat (250) @(posedge clk);
            #30 rst_n = 1'b0;
            #1 ok = code == 7'd64 && !half && !swap && !strobe && !cal_done;
            repeat (3) @(posedge clk);
            #30 rst_n = 1'b1;
            repeat (30) @(posedge clk);
            #1 ok &= code == 7'd64 && !half && !swap && !strobe && !cal_done;
            judge("reset_mid", ok, $sformatf("code=%0d half=%b swap=%b strobe=%b cal_done=%b",
                                              code, half, swap, strobe, cal_done));
            calibrate("after_reset", 75.02, 0.0, full_cycles, cycles);
        end

        judge("unknown", unknown_events == 0, $sformatf("unknown output events=%0d", unknown_events));

        $display("calibration_cycles = %0d", measured_cycles);
        $display("calibration_us = %.1f", measured_cycles * CLOCK_NS / 1000.0);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
