`timescale 1ns / 1ps

module gloss_cal_tb;

    localparam real CLOCK_NS = 100.0;
    localparam real TAU_NS = 300.0;
    localparam real DECIDE_NS = 25.0;
    localparam int SETTLE_CYCLES = 50;
    localparam int DONE_CYCLES = 1000;
    localparam int CYCLE_LIMIT = 80000;
    localparam int RECORDS = 64;
    localparam int SEARCHES = 4;
    localparam int TRIALS = 7 * SEARCHES;

    // decision waits and calibration length from the low-pass
    function automatic int wait_cycles(input int index);
        return int'($ceil((index + 3) * $ln(2.0) * TAU_NS / CLOCK_NS)) + 1;
    endfunction

    // synchroniser and start, then four searches of seven trials, a wait and a strobe cycle each
    function automatic int calibration_cycles();
        int total = 3;
        for (int index = 0; index < 7; index++) total += SEARCHES * (wait_cycles(index) + 1);
        return total;
    endfunction

    // input order straight, swapped, swapped, straight
    function automatic bit search_swapped(input int search);
        return search == 1 || search == 2;
    endfunction

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cal = 1'b0;
    logic       cmp;
    logic [6:0] code;
    logic       half;
    logic       swap;
    logic       strobe;
    logic       cal_done;
    real        vout;
    real        vrep_out;

    gloss_cal dut (
        .clk(clk), .rst_n(rst_n), .cal(cal), .cmp(cmp),
        .code(code), .half(half), .swap(swap), .strobe(strobe), .cal_done(cal_done)
    );

    gloss_afe_model #(.TAU_CMP_NS(TAU_NS), .DECIDE_NS(DECIDE_NS)) plant (
        .amplitude(0.0), .frequency(2.0e9),
        .code(code), .half(half), .swap(swap), .strobe(strobe),
        .vout(vout), .vrep_out(vrep_out), .cmp(cmp)
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    // watchdog
    initial begin
        repeat (CYCLE_LIMIT) @(posedge clk);
        $fatal(1, "timeout: the bench did not finish within %0d clock cycles", CYCLE_LIMIT);
    end

    // trials seen at the pins, the last RECORDS of them, one at each edge that reads cmp
    int         edges = 0;
    int         strobes = 0;
    int         read_edge [RECORDS];
    logic [6:0] trial_code [RECORDS];
    logic       trial_half [RECORDS];
    logic       trial_swap [RECORDS];
    logic       trial_cmp [RECORDS];

    always @(posedge clk) begin
        edges++;
        if (strobe === 1'b1) begin
            read_edge[strobes % RECORDS] = edges;
            trial_code[strobes % RECORDS] = code;
            trial_half[strobes % RECORDS] = half;
            trial_swap[strobes % RECORDS] = swap;
            trial_cmp[strobes % RECORDS] = cmp;
            strobes++;
        end
    end

    // unknown outputs from the first reset on
    bit armed = 1'b0;
    int unknown_events = 0;

    always @(code or half or swap or strobe or cal_done or posedge clk)
        if (armed && (^{code, half, swap, strobe, cal_done}) === 1'bx) unknown_events++;

    // plant mismatch in LSB of the trim
    task automatic set_plant(input real null_lsb, input real offset_lsb);
        plant.offset = (64.0 - null_lsb) * plant.TRIM_STEP;
        plant.cmp_offset = offset_lsb * plant.GAIN * plant.TRIM_STEP;
    endtask

    // search of an ideal comparator
    // A trial is kept while vout is below vrep_out, and with the inputs swapped while the
    // comparator reads the opposite, so the offset enters each search with its own sign.
    function automatic logic [6:0] ideal_search(input real null_lsb, input real offset_lsb,
                                                input bit swapped);
        logic [6:0] result;
        logic [6:0] trial;
        real level;
        result = '0;
        for (int index = 6; index >= 0; index--) begin
            trial = result | (7'd1 << index);
            level = real'(trial) - 0.5 - null_lsb;
            if (swapped ? (offset_lsb - level > 0.0) : !(level + offset_lsb > 0.0)) result = trial;
        end
        return result;
    endfunction

    function automatic bit at_reset_values();
        return code === 7'd64 && half === 1'b0 && swap === 1'b0 && strobe === 1'b0
               && cal_done === 1'b0;
    endfunction

    int    cases = 0;
    int    failures = 0;
    int    measured_cycles = -1;
    string reasons;

    function automatic void require(input bit ok, input string reason);
        if (!ok) reasons = {reasons, " ", reason};
    endfunction

    // Raise cal 30 ns after an edge and count the edges until cal_done is low and the search
    // has started. A restart finds both already so, and its latency is not judged.
    task automatic raise_cal(output int rise_edge, output int latency);
        @(posedge clk);
        #30 cal = 1'b1;
        rise_edge = edges;
        latency = 0;
        do begin
            @(posedge clk);
            #1 latency++;
        end while (!(half === 1'b1 && cal_done === 1'b0) && latency < 10);
    endtask

    task automatic wait_done(input int rise_edge, output int cycles);
        while (cal_done !== 1'b1 && edges - rise_edge < DONE_CYCLES) begin
            @(posedge clk);
            #1;
        end
        cycles = edges - rise_edge;
    endtask

    // The null moves by drift_lsb after each search, stepped 1 ns after the edge that reads
    // the last trial, while the code returns to midscale.
    task automatic wait_done_drifting(input int rise_edge, input int first_strobe, input real null_lsb,
                                      input real offset_lsb, input real drift_lsb, output int cycles);
        int search;
        while (cal_done !== 1'b1 && edges - rise_edge < DONE_CYCLES) begin
            @(posedge clk);
            #1 search = (strobes - first_strobe) / 7;
            if (search < SEARCHES) set_plant(null_lsb + search * drift_lsb, offset_lsb);
        end
        cycles = edges - rise_edge;
    endtask

    // judge the last four searches recorded, the applied code and the length
    task automatic judge(input string name, input real null_lsb, input real offset_lsb,
                         input real drift_lsb, input int cycles, input int latency, input int last,
                         input int events);
        logic [6:0] found [SEARCHES];
        logic [6:0] expected;
        logic [6:0] decided;
        logic [8:0] sum;
        logic       swapped;
        logic       keep;
        int         base;
        int         slot;
        int         search;
        int         index;
        int         trial_faults;
        real        residual;
        real        limit;
        bit         pinned;

        for (search = 0; search < SEARCHES; search++) found[search] = 'x;
        decided = 'x;
        base = last - TRIALS;
        require(cal_done === 1'b1, "cal_done did not rise");
        require(base >= 0, $sformatf("%0d strobes", last));

        if (base >= 0) begin
            trial_faults = 0;
            for (int trial = 0; trial < TRIALS; trial++) begin
                search = trial / 7;
                swapped = search_swapped(search);
                index = 6 - trial % 7;
                slot = (base + trial) % RECORDS;
                expected = (index == 6) ? 7'd64 : decided | (7'd1 << index);
                if (trial_code[slot] !== expected || trial_half[slot] !== 1'b1
                    || trial_swap[slot] !== swapped || trial_cmp[slot] === 1'bx
                    || (trial > 0 && read_edge[slot] - read_edge[(slot + RECORDS - 1) % RECORDS] - 1
                                     != wait_cycles(index))) begin
                    if (trial_faults == 0)
                        require(1'b0, $sformatf("trial %0d code %0d half %b swap %b cmp %b", trial,
                                                trial_code[slot], trial_half[slot], trial_swap[slot],
                                                trial_cmp[slot]));
                    trial_faults++;
                end
                keep = trial_cmp[slot] === swapped;
                decided = keep ? trial_code[slot] : trial_code[slot] & ~(7'd1 << index);
                if (index == 0) found[search] = decided;
            end
        end

        sum = '0;
        for (search = 0; search < SEARCHES; search++) begin
            expected = ideal_search(null_lsb + search * drift_lsb, offset_lsb, search_swapped(search));
            require(found[search] === expected, $sformatf("c%0d expected %0d", search + 1, expected));
            sum += 9'(found[search]);
        end
        expected = 7'((sum + 9'd2) >> 2);
        require(code === expected, $sformatf("mean of c1 to c4 is %0d", expected));

        // against the null at the middle of the calibration
        residual = real'(code) - (null_lsb + 1.5 * drift_lsb);
        limit = (offset_lsb == 0.0 && drift_lsb == 0.0) ? 0.5 : 1.0;
        pinned = null_lsb < 0.0 || null_lsb > 127.0;
        if (pinned) require(code === (null_lsb < 0.0 ? 7'd0 : 7'd127), "code not pinned");
        else require(residual <= limit && residual >= -limit, $sformatf("residual over %.1f", limit));

        require(cycles == calibration_cycles(), $sformatf("length expected %0d", calibration_cycles()));
        require(latency <= 3, "cal_done fell late");
        require(half === 1'b0 && swap === 1'b0 && strobe === 1'b0, "search signals left on");
        require(unknown_events == events, "unknown output");

        cases++;
        if (reasons != "") failures++;
        if (measured_cycles < 0) measured_cycles = cycles;
        $display("%s %-22s null %7.2f offset %+5.2f drift %+5.2f c1 %3d c2 %3d c3 %3d c4 %3d code %3d residual %+6.2f cycles %0d%s",
                 reasons == "" ? "pass" : "FAIL", name, null_lsb, offset_lsb, drift_lsb, found[0],
                 found[1], found[2], found[3], code, residual, cycles, reasons);
        reasons = "";
    endtask

    // one calibration, the plant settled first
    task automatic calibrate(input string name, input real null_lsb, input real offset_lsb,
                             input real drift_lsb);
        int rise_edge;
        int latency;
        int cycles;
        int events;
        int first_strobe;

        events = unknown_events;
        set_plant(null_lsb, offset_lsb);
        repeat (SETTLE_CYCLES) @(posedge clk);
        first_strobe = strobes;
        raise_cal(rise_edge, latency);
        cal = 1'b0;
        wait_done_drifting(rise_edge, first_strobe, null_lsb, offset_lsb, drift_lsb, cycles);
        judge(name, null_lsb, offset_lsb, drift_lsb, cycles, latency, strobes, events);
    endtask

    // cal held high past cal_done, which must start nothing
    task automatic calibrate_held(input string name, input real null_lsb, input real offset_lsb);
        int rise_edge;
        int latency;
        int cycles;
        int events;
        int last;
        logic [6:0] applied;
        bit quiet;

        events = unknown_events;
        set_plant(null_lsb, offset_lsb);
        repeat (SETTLE_CYCLES) @(posedge clk);
        raise_cal(rise_edge, latency);
        wait_done(rise_edge, cycles);
        last = strobes;
        applied = code;
        quiet = 1'b1;
        for (int cycle = 0; cycle < 40; cycle++) begin
            if (cycle == 30) cal = 1'b0;
            @(posedge clk);
            #1 quiet &= code === applied && cal_done === 1'b1 && half === 1'b0 && strobe === 1'b0;
        end
        require(quiet && strobes == last, "cal held high started a search");
        judge(name, null_lsb, offset_lsb, 0.0, cycles, latency, last, events);
    endtask

    // cal raised again during a search, the null moved to null_lsb just before
    // cal_done is already low, so cal is held for the three edges the handshake allows.
    task automatic calibrate_restarted(input string name, input real first_null, input real null_lsb,
                                       input real offset_lsb, input int move_cycle, input int search);
        int rise_edge;
        int latency;
        int cycles;
        int events;
        int first_strobe;

        events = unknown_events;
        set_plant(first_null, offset_lsb);
        repeat (SETTLE_CYCLES) @(posedge clk);
        first_strobe = strobes;
        raise_cal(rise_edge, latency);
        cal = 1'b0;
        while (edges - rise_edge < move_cycle) @(posedge clk);
        set_plant(null_lsb, offset_lsb);
        repeat (SETTLE_CYCLES) @(posedge clk);
        #1 require(half === 1'b1 && swap === search_swapped(search) && cal_done === 1'b0
                   && (strobes - first_strobe) / 7 == search,
                   $sformatf("not in search %0d at the restart", search + 1));
        raise_cal(rise_edge, latency);
        repeat (2) @(posedge clk);
        #1 cal = 1'b0;
        wait_done(rise_edge, cycles);
        judge(name, null_lsb, offset_lsb, 0.0, cycles, 0, strobes, events);
    endtask

    // rst_n asserted during a search, at a strobe if at_strobe, then a calibration
    task automatic calibrate_after_reset(input string name, input real null_lsb, input real offset_lsb,
                                         input int reset_cycle, input int search, input bit at_strobe);
        int rise_edge;
        int latency;
        int cycles;
        int events;
        int first_strobe;
        int last;
        bit cleared;

        events = unknown_events;
        set_plant(null_lsb, offset_lsb);
        repeat (SETTLE_CYCLES) @(posedge clk);
        first_strobe = strobes;
        raise_cal(rise_edge, latency);
        cal = 1'b0;
        while (edges - rise_edge < reset_cycle || (at_strobe && strobe !== 1'b1)) begin
            @(posedge clk);
            #1;
        end
        require(half === 1'b1 && swap === search_swapped(search) && (!at_strobe || strobe === 1'b1)
                && (strobes - first_strobe) / 7 == search,
                $sformatf("not in search %0d at the reset", search + 1));

        #29 rst_n = 1'b0;
        #1 cleared = at_reset_values();
        repeat (4) begin
            @(posedge clk);
            #1 cleared &= at_reset_values();
        end
        #29 rst_n = 1'b1;
        last = strobes;
        repeat (30) begin
            @(posedge clk);
            #1 cleared &= at_reset_values();
        end
        require(cleared && strobes == last, "outputs left their reset values");

        raise_cal(rise_edge, latency);
        cal = 1'b0;
        wait_done(rise_edge, cycles);
        judge(name, null_lsb, offset_lsb, 0.0, cycles, latency, strobes, events);
    endtask

    string cases_path;
    string line;
    string name;
    real   null_lsb;
    real   offset_lsb;
    real   drift_lsb;
    int    fd;
    int    fields;
    int    rows;
    bit    cleared;

    initial begin
        if (!$value$plusargs("cases=%s", cases_path)) cases_path = "tests/cases/logic_nulls.txt";
        fd = $fopen(cases_path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", cases_path);
        reasons = "";

        // power-up reset, then a first calibration
        #20 rst_n = 1'b0;
        #1 armed = 1'b1;
        cleared = at_reset_values();
        repeat (5) begin
            @(posedge clk);
            #1 cleared &= at_reset_values();
        end
        #29 rst_n = 1'b1;
        repeat (20) begin
            @(posedge clk);
            #1 cleared &= at_reset_values();
        end
        require(cleared && strobes == 0, "outputs left their reset values");
        calibrate("power_up", 37.98, 0.0, 0.0);

        // nulls, comparator offsets and drifts, each calibration started from the last one's code
        rows = 0;
        while ($fgets(line, fd)) begin
            fields = $sscanf(line, "%s %f %f %f", name, null_lsb, offset_lsb, drift_lsb);
            if (fields <= 0 || name.substr(0, 0) == "#") continue;
            if (fields != 4) $fatal(1, "%s: unreadable line: %s", cases_path, line);
            rows++;
            calibrate(name, null_lsb, offset_lsb, drift_lsb);
        end
        $fclose(fd);
        if (rows == 0) $fatal(1, "%s: no cases", cases_path);

        // second calibration, the null moved
        calibrate("recal_first", 20.02, 0.0, 0.0);
        calibrate("recal_second", 33.98, 0.3, 0.0);

        // handshake
        calibrate_held("cal_held_high", 70.98, 0.0);
        calibrate_held("cal_held_high_offset", 12.02, -0.7);

        // restarts
        calibrate_restarted("restart_first_search", 20.02, 90.98, 0.0, 20, 0);
        calibrate_restarted("restart_second_search", 90.98, 41.02, -0.3, 110, 1);
        calibrate_restarted("restart_third_search", 41.02, 60.98, 0.7, 220, 2);
        calibrate_restarted("restart_fourth_search", 60.98, 17.02, -0.7, 330, 3);

        // resets
        calibrate_after_reset("reset_first_search", 75.02, 0.0, 60, 0, 1'b0);
        calibrate_after_reset("reset_second_strobe", 25.98, 0.7, 150, 1, 1'b1);
        calibrate_after_reset("reset_fourth_strobe", 105.02, -0.3, 360, 3, 1'b1);

        $display("cases = %0d", cases);
        $display("calibration_cycles = %0d", measured_cycles);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
