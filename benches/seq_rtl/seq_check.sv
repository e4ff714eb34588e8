`timescale 1ns/1ps

module seq_check;

    localparam time PERIOD = 50ns;               // 20 MHz
    localparam time CHECK_DELAY = 10ns;          // after each rising edge
    localparam int  TOP = 8;
    localparam int  WALK_CLOCKS = 8;
    localparam int  LONGEST_RUN = 600;           // clocks, bounds the ramps with step_clocks = 255
    localparam int  RANDOM_EVENTS = 400;
    localparam int  REPORT_LIMIT = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic [3:0] start_code = 4'd0;
    logic [7:0] step_clocks = 8'd0;
    logic [7:0] therm;
    logic       at_top;

    int    failures = 0;
    int    checks = 0;
    int    reports = 0;
    string case_name = "power-up";

    vga_sequencer dut (
        .clk, .rst_n, .start, .start_code, .step_clocks, .therm, .at_top
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic void report(string text);
        if (reports < REPORT_LIMIT)
            $display("%0d ns, %s: %s", $time, case_name, text);
        reports++;
    endfunction

    // REFERENCE MODEL
    // The expected code is worked out from the clocks since the last start and the code held at that start.
    // The stimulus changes start_code and step_clocks only together with start, so they are constant over
    // the span of one ramp.
    int model_code = 0;
    int origin = 0;                              // code while start was asserted
    int elapsed = -1;                            // clocks since start, negative when idle from reset

    function automatic int target_of(logic [3:0] code);
        return code > TOP ? TOP : code;
    endfunction

    function automatic int ramp_code(int from, int target, int step, int clocks);
        int code;
        if (clocks <= WALK_CLOCKS) begin
            if (from < target)
                return from + clocks < target ? from + clocks : target;
            return from - clocks > target ? from - clocks : target;
        end
        if (step == 0)
            return target;
        code = target + (clocks - WALK_CLOCKS) / step;
        return code < TOP ? code : TOP;
    endfunction

    function automatic logic [7:0] therm_of(int code);
        logic [7:0] bits;
        for (int i = 0; i < 8; i++)
            bits[i] = i < code;
        return bits;
    endfunction

    // Icarus 13 returned 10 for $countones of an all-zero XOR, so the bits are counted here.
    function automatic int ones(logic [7:0] bits);
        int count;
        count = 0;
        for (int i = 0; i < 8; i++)
            count += bits[i] === 1'b1;
        return count;
    endfunction

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            model_code <= 0;
            elapsed <= -1;
        end else if (start) begin
            origin <= model_code;
            elapsed <= 0;
        end else if (elapsed >= 0) begin
            model_code <= ramp_code(origin, target_of(start_code), step_clocks, elapsed + 1);
            elapsed <= elapsed + 1;
        end

    // OUTPUT CHECKS
    logic       checking = 1'b0;
    logic [7:0] last_therm;
    logic       reset_since_last = 1'b0;

    task automatic compare_outputs(string moment);
        logic [7:0] expected_therm;
        logic       expected_top;
        int         wrong;
        expected_therm = therm_of(model_code);
        expected_top = model_code == TOP;
        wrong = 0;
        for (int i = 0; i < 8; i++)
            if (therm[i] !== expected_therm[i])
                wrong++;
        if (at_top !== expected_top)
            wrong++;
        checks++;
        if (wrong > 0) begin
            failures += wrong;
            report($sformatf("%s therm %b at_top %b, model code %0d expects therm %b at_top %b",
                             moment, therm, at_top, model_code, expected_therm, expected_top));
        end
    endtask

    always @(posedge clk) begin
        #CHECK_DELAY;
        if (checking) begin
            compare_outputs("clock");
            if (!reset_since_last && ones(therm ^ last_therm) > 1) begin
                failures++;
                report($sformatf("therm went from %b to %b in one clock", last_therm, therm));
            end
            last_therm = therm;
            reset_since_last = 1'b0;
        end
    end

    // Reset must clear the code without waiting for a clock edge.
    always @(negedge rst_n) begin
        #1ns;
        compare_outputs("1 ns after reset");
        last_therm = therm;
        reset_since_last = 1'b1;
        checking = 1'b1;
    end

    // STIMULUS
    // Inputs change on the falling edge, half a period from the edge that samples them.
    task automatic wait_clocks(int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic begin_ramp(int code, int step, int held);
        @(negedge clk);
        start_code = code;
        step_clocks = step;
        start = 1'b1;
        repeat (held) @(negedge clk);
        start = 1'b0;
    endtask

    // Reset is asserted at the given time after a rising edge and released on a falling edge.
    task automatic reset_pulse(time offset, int clocks);
        @(posedge clk);
        #offset;
        rst_n = 1'b0;
        @(negedge clk);
        repeat (clocks) @(negedge clk);
        rst_n = 1'b1;
    endtask

    function automatic int ramp_clocks(int code, int step);
        int clocks;
        clocks = WALK_CLOCKS + (TOP - target_of(code)) * (step == 0 ? 3 : step) + 4;
        return clocks < LONGEST_RUN ? clocks : LONGEST_RUN;
    endfunction

    task automatic full_ramp(int code, int step);
        begin_ramp(code, step, 1);
        wait_clocks(ramp_clocks(code, step));
    endtask

    // STEP TIMES FROM EITHER END
    // Rising edges are counted from the one that samples start, and a step is a rise above start_code.
    int step_edges[2][TOP];
    int step_count[2];

    task automatic record_steps(int side, int code, int step);
        int level, previous;
        begin_ramp(code, step, 1);
        step_count[side] = 0;
        previous = ones(therm);
        for (int edge_index = 1; edge_index <= ramp_clocks(code, step); edge_index++) begin
            @(posedge clk);
            #CHECK_DELAY;
            level = ones(therm);
            if (level > previous && level > target_of(code) && step_count[side] < TOP) begin
                step_edges[side][step_count[side]] = edge_index;
                step_count[side]++;
            end
            previous = level;
        end
    endtask

    task automatic compare_step_times(int code, int step);
        case_name = $sformatf("step times, start_code %0d, step_clocks %0d", code, step);
        reset_pulse(20ns, 1);
        record_steps(0, code, step);
        record_steps(1, code, step);
        if (step_count[0] != TOP - target_of(code) || step_count[1] != step_count[0]) begin
            failures++;
            report($sformatf("%0d steps from code 0 and %0d from code 8", step_count[0], step_count[1]));
        end
        for (int i = 0; i < step_count[0] && i < step_count[1]; i++)
            if (step_edges[0][i] != step_edges[1][i]) begin
                failures++;
                report($sformatf("step %0d on edge %0d from code 0 and on edge %0d from code 8",
                                 i + 1, step_edges[0][i], step_edges[1][i]));
            end
    endtask

    // CASES
    int steps[5] = '{0, 1, 2, 5, 255};
    int seed = 1729;
    int choice;
    int offset;

    initial begin
        reset_pulse(5ns, 1);

        // every start code with every step length, from code 0 and again from where that ramp ended
        for (int code = 0; code < 16; code++)
            for (int i = 0; i < 5; i++) begin
                case_name = $sformatf("start_code %0d, step_clocks %0d", code, steps[i]);
                reset_pulse(30ns, 1);
                full_ramp(code, steps[i]);
                full_ramp(code, steps[i]);
            end

        case_name = "start during a ramp";
        reset_pulse(12ns, 1);
        begin_ramp(1, 4, 1);
        wait_clocks(20);
        begin_ramp(6, 3, 1);
        wait_clocks(12);
        begin_ramp(2, 2, 1);
        wait_clocks(30);

        case_name = "start during a walk";
        reset_pulse(40ns, 0);
        begin_ramp(8, 1, 1);
        wait_clocks(3);
        begin_ramp(0, 2, 1);
        wait_clocks(5);
        full_ramp(5, 1);

        case_name = "reset during a walk";
        begin_ramp(8, 2, 1);
        wait_clocks(4);
        reset_pulse(12ns, 2);
        full_ramp(3, 1);

        case_name = "reset during a ramp";
        begin_ramp(0, 3, 1);
        wait_clocks(15);
        reset_pulse(37ns, 1);
        full_ramp(7, 2);

        case_name = "start held for several clocks";
        reset_pulse(20ns, 1);
        begin_ramp(2, 2, 5);
        wait_clocks(14);
        begin_ramp(7, 1, 3);
        wait_clocks(16);
        begin_ramp(0, 1, 4);
        wait_clocks(20);

        compare_step_times(0, 1);
        compare_step_times(1, 2);
        compare_step_times(3, 5);
        compare_step_times(5, 3);
        compare_step_times(7, 255);

        // SEEDED RANDOM STIMULUS
        case_name = "random";
        for (int event_index = 0; event_index < RANDOM_EVENTS; event_index++) begin
            choice = {$random(seed)} % 10;
            if (choice < 7) begin
                int step;
                choice = {$random(seed)} % 10;
                step = choice == 0 ? 0 : choice < 9 ? 1 + {$random(seed)} % 6 : 7 + {$random(seed)} % 34;
                begin_ramp({$random(seed)} % 16, step, 1 + {$random(seed)} % 3);
                wait_clocks({$random(seed)} % 41);
            end else if (choice < 8) begin
                // The assertion is kept 3 ns or more from either clock edge, because one on a falling
                // edge would be released in the same time step.
                offset = 3 + {$random(seed)} % 20 + 25 * ({$random(seed)} % 2);
                reset_pulse(offset * 1ns, {$random(seed)} % 3);
            end else
                wait_clocks(1 + {$random(seed)} % 60);
        end
        wait_clocks(5);

        if (reports > REPORT_LIMIT)
            $display("%0d more reports left out", reports - REPORT_LIMIT);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
