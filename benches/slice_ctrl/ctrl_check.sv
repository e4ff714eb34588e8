`timescale 1ns/1ps

module ctrl_check;

    localparam time PERIOD = 50ns;               // 20 MHz
    localparam time CHECK_DELAY = 10ns;          // after each rising edge
    localparam int  TOP = 8;
    localparam int  WALK_CLOCKS = 8;
    localparam int  WORD_BITS = 24;
    localparam logic [WORD_BITS-1:0] RESET_WORD = 24'h000008;   // phases 0, channels disabled, trim 8
    localparam logic [WORD_BITS-1:0] LOADED_WORD = 24'hB6D2F3;  // every field away from its reset value
    localparam int  RANDOM_WORDS = 60;
    localparam int  RANDOM_EVENTS = 300;
    localparam int  RAMP_CLOCKS = 40;            // start_code 1, step_clocks 4 reaches the top on clock 36
    localparam int  REPORT_LIMIT = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic [3:0] start_code = 4'd0;
    logic [7:0] step_clocks = 8'd0;
    logic       sdi = 1'b0;
    logic       load = 1'b0;
    logic [7:0] therm;
    logic       at_top;
    logic [3:0] phase0, phase1, phase2, phase3;
    logic [3:0] enable;
    logic [3:0] trim;

    int    failures = 0;
    int    checks = 0;
    int    reports = 0;
    string case_name = "power-up";
    int    seed = 2718;

    vga_slice_ctrl dut (
        .clk, .rst_n, .start, .start_code, .step_clocks, .sdi, .load,
        .therm, .at_top, .phase0, .phase1, .phase2, .phase3, .enable, .trim
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic void report(string text);
        if (reports < REPORT_LIMIT)
            $display("%0d ns, %s: %s", $time, case_name, text);
        reports++;
    endfunction

    // SEQUENCER MODEL
    // The expected code follows from the clocks since the last start and the code held at that start. The
    // stimulus changes start_code and step_clocks only together with start.
    int model_code = 0;
    int origin = 0;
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

    // SHIFT REGISTER MODEL
    // Every bit shifted in since reset is kept in order. A word takes the last 24 of them, oldest first, with
    // zeros where fewer have come.
    bit   history[$];
    logic model_loading = 1'b0;
    logic [WORD_BITS-1:0] model_word = '0;
    logic [WORD_BITS-1:0] model_applied = '0;    // the word on the outputs

    function automatic logic [WORD_BITS-1:0] last_bits();
        logic [WORD_BITS-1:0] word;
        int size;
        size = history.size();
        for (int i = 0; i < WORD_BITS; i++)
            word[i] = i < size ? history[size - 1 - i] : 1'b0;
        return word;
    endfunction

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            history.delete();
            model_loading <= 1'b0;
            model_applied <= RESET_WORD;
        end else begin
            if (model_loading && !load)
                model_applied <= last_bits();
            if (load)
                history.push_back(sdi);
            model_loading <= load;
        end

    // OUTPUT CHECKS
    // Word fields by the word order: [23:20] phase3, [19:16] phase2, [15:12] phase1, [11:8] phase0,
    // [7:4] enable, [3:0] trim.
    function automatic int wrong_bits(logic [WORD_BITS-1:0] word);
        logic [WORD_BITS-1:0] seen;
        int wrong;
        for (int i = 0; i < 4; i++) begin
            seen[20 + i] = phase3[i];
            seen[16 + i] = phase2[i];
            seen[12 + i] = phase1[i];
            seen[8 + i] = phase0[i];
            seen[4 + i] = enable[i];
            seen[i] = trim[i];
        end
        wrong = 0;
        for (int i = 0; i < WORD_BITS; i++)
            if (seen[i] !== word[i])
                wrong++;
        return wrong;
    endfunction

    function automatic string outputs_text();
        return $sformatf("therm %b at_top %b phase3..0 %b %b %b %b enable %b trim %b",
                         therm, at_top, phase3, phase2, phase1, phase0, enable, trim);
    endfunction

    task automatic compare_outputs(string moment);
        logic [7:0] expected_therm;
        logic       expected_top;
        int         wrong;
        expected_therm = therm_of(model_code);
        expected_top = model_code == TOP;
        wrong = wrong_bits(model_applied);
        for (int i = 0; i < 8; i++)
            if (therm[i] !== expected_therm[i])
                wrong++;
        if (at_top !== expected_top)
            wrong++;
        checks++;
        if (wrong > 0) begin
            failures += wrong;
            report($sformatf("%s %s, model expects therm %b at_top %b word %b", moment, outputs_text(),
                             expected_therm, expected_top, model_applied));
        end
    endtask

    logic checking = 1'b0;

    always @(posedge clk) begin
        #CHECK_DELAY;
        if (checking)
            compare_outputs("clock");
    end

    // Reset must clear the outputs without waiting for a clock edge.
    always @(negedge rst_n) begin
        #1ns;
        compare_outputs("1 ns after reset");
        checking = 1'b1;
    end

    // STIMULUS
    // Inputs change on the falling edge, half a period from the edge that samples them. sdi takes a new
    // random value on every falling edge, so a bit shifted while load is low shows.
    bit sdi_forced = 1'b0;

    always @(negedge clk)
        if (!sdi_forced)
            sdi = $random(seed);

    task automatic wait_clocks(int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic begin_ramp(int code, int step);
        @(negedge clk);
        start_code = code;
        step_clocks = step;
        start = 1'b1;
        @(negedge clk);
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

    // load high for the given leading random bits and then the word, most significant bit first
    task automatic shift_word(logic [WORD_BITS-1:0] word, int leading);
        @(negedge clk);
        sdi_forced = 1'b1;
        load = 1'b1;
        for (int i = 0; i < leading + WORD_BITS; i++) begin
            sdi = i < leading ? $random(seed) : word[WORD_BITS - 1 - (i - leading)];
            @(negedge clk);
        end
        load = 1'b0;
        sdi_forced = 1'b0;
    endtask

    // The word must be on the outputs after the edge that samples load low, and not before.
    task automatic send_word(logic [WORD_BITS-1:0] word, int leading);
        int wrong;
        shift_word(word, leading);
        @(posedge clk);
        #CHECK_DELAY;
        wrong = wrong_bits(word);
        checks++;
        if (wrong > 0) begin
            failures += wrong;
            report($sformatf("sent %b, read %s", word, outputs_text()));
        end
    endtask

    function automatic logic [WORD_BITS-1:0] random_word();
        return {$random(seed)};
    endfunction

    // LOADS DURING A RAMP
    // The same ramp runs once with the shift register idle and once with words loading throughout, and
    // therm must match clock for clock.
    logic [7:0] ramp_therm[2][RAMP_CLOCKS];
    logic       ramp_top[2][RAMP_CLOCKS];

    task automatic record_ramp(int side);
        fork
            begin
                begin_ramp(1, 4);
                for (int i = 0; i < RAMP_CLOCKS; i++) begin
                    @(posedge clk);
                    #CHECK_DELAY;
                    ramp_therm[side][i] = therm;
                    ramp_top[side][i] = at_top;
                end
            end
            if (side == 1)
                begin
                    @(negedge clk);
                    for (int i = 0; i < 5; i++)
                        send_word(random_word(), i);
                end
        join
    endtask

    task automatic compare_ramps();
        case_name = "loads during a ramp";
        reset_pulse(20ns, 1);
        record_ramp(0);
        reset_pulse(20ns, 1);
        record_ramp(1);
        for (int i = 0; i < RAMP_CLOCKS; i++) begin
            checks++;
            if (ramp_therm[1][i] !== ramp_therm[0][i] || ramp_top[1][i] !== ramp_top[0][i]) begin
                failures++;
                report($sformatf("clock %0d of the ramp: therm %b at_top %b with loads, %b %b without", i + 1,
                                 ramp_therm[1][i], ramp_top[1][i], ramp_therm[0][i], ramp_top[0][i]));
            end
        end
    endtask

    // RESET AND MUTE
    // These compare the outputs with fixed values rather than the model, so a reset value that the model and
    // the design share in error still fails.
    task automatic expect_outputs(string moment, logic [7:0] expected_therm, logic [WORD_BITS-1:0] expected_word);
        int wrong;
        wrong = wrong_bits(expected_word);
        for (int i = 0; i < 8; i++)
            if (therm[i] !== expected_therm[i])
                wrong++;
        if (at_top !== expected_therm[7])
            wrong++;
        checks++;
        if (wrong > 0) begin
            failures += wrong;
            report($sformatf("%s %s, expected therm %b at_top %b word %b", moment, outputs_text(), expected_therm,
                             expected_therm[7], expected_word));
        end
    endtask

    task automatic expect_clocks(string moment, int clocks, logic [7:0] expected_therm,
                                 logic [WORD_BITS-1:0] expected_word);
        repeat (clocks) begin
            @(posedge clk);
            #CHECK_DELAY;
            expect_outputs(moment, expected_therm, expected_word);
        end
    endtask

    // A word is loaded and a ramp is halfway when rst_n falls. Every output must take its power-on value at
    // once, and the ramp must not resume after the release.
    task automatic reset_in_a_ramp();
        case_name = "reset in a ramp after a load";
        reset_pulse(20ns, 1);
        send_word(LOADED_WORD, 0);
        begin_ramp(1, 4);
        wait_clocks(14);
        @(posedge clk);
        #CHECK_DELAY;
        checks++;
        if (therm[0] !== 1'b1 || at_top !== 1'b0 || wrong_bits(LOADED_WORD) > 0) begin
            failures++;
            report($sformatf("no ramp under the loaded word before reset: %s", outputs_text()));
        end
        #7ns rst_n = 1'b0;
        #1ns expect_outputs("1 ns after reset", '0, RESET_WORD);
        expect_clocks("reset held", 2, '0, RESET_WORD);
        @(negedge clk) rst_n = 1'b1;
        expect_clocks("after release", 12, '0, RESET_WORD);
    endtask

    // A line's mute is a start with start_code 0 and step_clocks 0. The code walks down from the top one
    // step a clock, reaching 0 on the eighth edge after the one that samples start, and stays there, while
    // the word stays as loaded.
    task automatic mute_after_a_load();
        int level, previous;
        case_name = "mute after a load";
        send_word(LOADED_WORD, 3);
        begin_ramp(8, 1);
        wait_clocks(8);
        expect_clocks("at the top", 3, 8'hff, LOADED_WORD);
        begin_ramp(0, 0);
        previous = TOP;
        for (int edge_index = 1; edge_index <= 40; edge_index++) begin
            @(posedge clk);
            #CHECK_DELAY;
            level = 0;
            for (int i = 0; i < 8; i++)
                level += therm[i] === 1'b1;
            checks++;
            if (level > previous || (edge_index >= 8 && level != 0) || wrong_bits(LOADED_WORD) > 0) begin
                failures++;
                report($sformatf("edge %0d of the mute: %s", edge_index, outputs_text()));
            end
            previous = level;
        end
        expect_outputs("end of the mute", '0, LOADED_WORD);
    endtask

    // CASES
    logic [WORD_BITS-1:0] word;
    int choice;
    int offset;

    initial begin
        reset_pulse(5ns, 1);

        case_name = "walking one";
        for (int i = 0; i < WORD_BITS; i++)
            send_word(1 << i, 0);
        send_word('0, 0);
        send_word('1, 0);

        case_name = "random words";
        for (int i = 0; i < RANDOM_WORDS; i++) begin
            send_word(random_word(), 0);
            wait_clocks({$random(seed)} % 4);
        end

        case_name = "words back to back";
        for (int i = 0; i < 8; i++) begin
            shift_word(random_word(), 0);
        end
        wait_clocks(3);

        case_name = "load held across many bits";
        send_word(random_word(), 77);
        send_word(random_word(), 1);
        send_word(random_word(), 200);

        case_name = "short loads";
        for (int i = 1; i < 8; i++) begin
            @(negedge clk) load = 1'b1;
            wait_clocks(i);
            load = 1'b0;
            wait_clocks(2);
        end

        compare_ramps();

        case_name = "load during a ramp, random";
        reset_pulse(17ns, 1);
        begin_ramp(0, 2);
        for (int i = 0; i < 6; i++)
            send_word(random_word(), {$random(seed)} % 3);
        begin_ramp(8, 1);
        send_word(random_word(), 0);
        wait_clocks(10);

        case_name = "reset in the middle of a shift";
        word = random_word();
        fork
            shift_word(word, 0);
            reset_pulse(33ns + 10 * PERIOD, 0);
        join
        wait_clocks(3);
        word = random_word();
        send_word(word, 0);
        fork
            shift_word(random_word(), 0);
            reset_pulse(12ns + 5 * PERIOD, 2);
        join
        wait_clocks(3);

        case_name = "reset with load held";
        @(negedge clk) load = 1'b1;
        wait_clocks(6);
        reset_pulse(28ns, 1);
        wait_clocks(9);
        load = 1'b0;
        wait_clocks(3);

        reset_in_a_ramp();
        mute_after_a_load();

        // SEEDED RANDOM STIMULUS
        case_name = "random";
        for (int event_index = 0; event_index < RANDOM_EVENTS; event_index++) begin
            choice = {$random(seed)} % 10;
            if (choice < 3)
                begin_ramp({$random(seed)} % 16, {$random(seed)} % 10 == 0 ? 0 : 1 + {$random(seed)} % 6);
            else if (choice < 7)
                send_word(random_word(), {$random(seed)} % 5 == 0 ? {$random(seed)} % 40 : 0);
            else if (choice < 8) begin
                // The assertion is kept 3 ns or more from either clock edge, because one on a falling
                // edge would be released in the same time step.
                offset = 3 + {$random(seed)} % 20 + 25 * ({$random(seed)} % 2);
                reset_pulse(offset * 1ns, {$random(seed)} % 3);
            end else begin
                @(negedge clk) load = 1'b1;
                wait_clocks({$random(seed)} % 30);
                load = 1'b0;
                wait_clocks({$random(seed)} % 20);
            end
        end
        wait_clocks(5);

        if (reports > REPORT_LIMIT)
            $display("%0d more reports left out", reports - REPORT_LIMIT);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
