`timescale 1ns/1ps

module seq_reset;

    localparam time PERIOD = 50ns;               // 20 MHz

    logic       clk = 1'b0;
    logic       clock_running = 1'b1;
    logic       rst_n = 1'b1;
    logic       start = 1'bx;
    logic [3:0] start_code = 'x;
    logic [7:0] step_clocks = 'x;
    logic [7:0] therm;
    logic       at_top;

    int unknown_outputs = 0;
    int samples = 0;

    vga_sequencer dut (
        .clk, .rst_n, .start, .start_code, .step_clocks, .therm, .at_top
    );

    always #(PERIOD / 2) if (clock_running) clk = ~clk;

    // Every output bit that is neither 0 nor 1 counts once per sample.
    task automatic sample(string moment);
        int unknown;
        unknown = 0;
        for (int i = 0; i < 8; i++)
            if (therm[i] !== 1'b0 && therm[i] !== 1'b1)
                unknown++;
        if (at_top !== 1'b0 && at_top !== 1'b1)
            unknown++;
        if (unknown > 0)
            $display("%0d ns, %s: therm %b at_top %b", $time, moment, therm, at_top);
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
        @(negedge clk);
        #5ns rst_n = 1'b1;
        #1ns sample("reset released, clock low");
        sample_clocks("after release", 4);

        // RESET DURING A RAMP WITH THE CLOCK LOW
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        sample_clocks("ramp", 10);
        @(posedge clk);
        #31ns rst_n = 1'b0;
        #1ns sample("reset asserted, clock low");
        sample_clocks("reset held", 2);
        @(posedge clk);
        #12ns rst_n = 1'b1;
        #1ns sample("reset released, clock high");
        sample_clocks("after release", 4);

        // RESET WITH THE CLOCK STOPPED
        start_code = 4'd8;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        sample_clocks("walk", 5);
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
