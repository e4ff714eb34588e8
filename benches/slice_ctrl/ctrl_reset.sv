`timescale 1ns/1ps

module ctrl_reset;

    localparam time PERIOD = 50ns;               // 20 MHz
    localparam int  OUTPUT_BITS = 33;

    logic       clk = 1'b0;
    logic       clock_running = 1'b1;
    logic       rst_n = 1'b1;
    logic       start = 1'bx;
    logic [3:0] start_code = 'x;
    logic [7:0] step_clocks = 'x;
    logic       sdi = 1'bx;
    logic       load = 1'bx;
    logic [7:0] therm;
    logic       at_top;
    logic [3:0] phase0, phase1, phase2, phase3;
    logic [3:0] enable;
    logic [3:0] trim;

    int unknown_outputs = 0;
    int samples = 0;

    vga_slice_ctrl dut (
        .clk, .rst_n, .start, .start_code, .step_clocks, .sdi, .load,
        .therm, .at_top, .phase0, .phase1, .phase2, .phase3, .enable, .trim
    );

    always #(PERIOD / 2) if (clock_running) clk = ~clk;

    // Every output bit that is neither 0 nor 1 counts once per sample.
    task automatic sample(string moment);
        logic [OUTPUT_BITS-1:0] bits;
        int unknown;
        bits = {therm, at_top, phase3, phase2, phase1, phase0, enable, trim};
        unknown = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
                unknown++;
        if (unknown > 0)
            $display("%0d ns, %s: therm %b at_top %b phase3..0 %b %b %b %b enable %b trim %b", $time, moment,
                     therm, at_top, phase3, phase2, phase1, phase0, enable, trim);
        unknown_outputs += unknown;
        samples++;
    endtask

    task automatic sample_clocks(string moment, int clocks);
        repeat (clocks) begin
            @(posedge clk);
            #1ns sample(moment);
            @(negedge clk);
            #1ns sample(moment);
        end
    endtask

    task automatic shift_bits(int count);
        load = 1'b1;
        repeat (count) begin
            sdi = ~sdi;
            @(negedge clk);
        end
        load = 1'b0;
    endtask

    initial begin
        // POWER-UP
        // No register has a value yet, and the inputs stay unknown until shortly before the first reset is released.
        repeat (3) @(posedge clk);

        // FIRST RESET WITH THE CLOCK HIGH
        #7ns rst_n = 1'b0;
        #1ns sample("reset asserted, clock high");
        sample_clocks("reset held", 3);

        start = 1'b0;
        start_code = 4'd5;
        step_clocks = 8'd1;
        sdi = 1'b0;
        load = 1'b0;
        @(negedge clk);
        #5ns rst_n = 1'b1;
        #1ns sample("reset released, clock low");
        sample_clocks("after release", 4);

        // LOAD AND RAMP, THEN RESET IN A SHIFT WITH THE CLOCK LOW
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        shift_bits(24);
        sample_clocks("ramp with a load", 6);
        @(negedge clk) load = 1'b1;
        sample_clocks("shift", 5);
        @(posedge clk);
        #31ns rst_n = 1'b0;
        #1ns sample("reset asserted in a shift, clock low");
        sample_clocks("reset held", 2);
        @(posedge clk);
        #12ns rst_n = 1'b1;
        #1ns sample("reset released, clock high");
        load = 1'b0;
        sample_clocks("after release", 4);

        // RESET WITH THE CLOCK STOPPED
        start_code = 4'd8;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        shift_bits(9);
        sample_clocks("walk", 3);
        @(negedge clk) clock_running = 1'b0;
        #10ns rst_n = 1'b0;
        #1ns sample("reset asserted, clock stopped");
        #20ns rst_n = 1'b1;
        #1ns sample("reset released, clock stopped");
        #PERIOD clock_running = 1'b1;
        sample_clocks("clock restarted", 4);

        // SHORT PULSE BETWEEN EDGES
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        shift_bits(30);
        sample_clocks("walk", 3);
        @(posedge clk);
        #8ns rst_n = 1'b0;
        #2ns rst_n = 1'b1;
        #1ns sample("after a 2 ns reset pulse");
        sample_clocks("after release", 4);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
