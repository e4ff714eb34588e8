// Thermometer gain sequencer that walks to a start code and then ramps to the top.
module vga_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [3:0] start_code,
    input  logic [7:0] step_clocks,
    output logic [7:0] therm,
    output logic       at_top
);

    // Eight clocks cover the longest walk (0 to 8 or back), so the steps after start keep the same times
    // whatever the previous code was.
    localparam logic [7:0] WALK_CLOCKS = 8'd8;

    typedef enum logic [1:0] {
        IDLE,
        WALK,
        RAMP
    } phase_t;

    phase_t     phase;
    logic [7:0] count;                   // clocks left in the walk or to the next step
    logic       count_last;
    logic [7:0] target_therm;
    logic       below, above;
    logic       move_up, move_down;
    logic [7:0] therm_next;

    // TARGET COMPARISON
    // start_code is read on every walk clock, so it must be held through the walk. A value above 8 sets
    // every target bit, which is the saturation.
    always_comb
        for (int i = 0; i < 8; i++)
            target_therm[i] = start_code > i;

    assign below = |(target_therm & ~therm);
    assign above = |(therm & ~target_therm);

    assign count_last = count[7:1] == 7'd0;

    // NEXT CODE
    always_comb begin
        move_up = 1'b0;
        move_down = 1'b0;
        if (!start)
            case (phase)
                WALK: begin
                    move_up = below;
                    move_down = above;
                end
                RAMP: move_up = count == 8'd1;
                default: ;
            endcase
    end

    assign therm_next = move_up   ? {therm[6:0], 1'b1} :
                        move_down ? {1'b0, therm[7:1]} :
                                    therm;

    // CODE REGISTERS
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            therm <= '0;
            at_top <= 1'b0;
        end else begin
            therm <= therm_next;
            at_top <= therm_next[7];
        end

    // PHASE AND COUNT
    // step_clocks = 0 loads a count of zero, which never reaches the step at one. The code then holds and
    // step_clocks is read again on every clock.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase <= IDLE;
            count <= '0;
        end else if (start) begin
            phase <= WALK;
            count <= WALK_CLOCKS;
        end else
            case (phase)
                WALK:
                    if (count_last) begin
                        phase <= RAMP;
                        count <= step_clocks;
                    end else
                        count <= count - 8'd1;
                RAMP:
                    if (therm_next[7])
                        phase <= IDLE;
                    else if (count_last)
                        count <= step_clocks;
                    else
                        count <= count - 8'd1;
                default: ;
            endcase

endmodule
