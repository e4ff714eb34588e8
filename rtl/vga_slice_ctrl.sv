// Slice controller holding the gain sequencer and the phase, enable and trim shift register.
module vga_slice_ctrl #(
    parameter logic [2:0] NOMINAL_TRIM = 3'd3    // the rotator's untrimmed RC
) (
    input  logic       clk, rst_n, start,
    input  logic [3:0] start_code,
    input  logic [7:0] step_clocks,
    input  logic       sdi, load,
    output logic [7:0] therm,
    output logic       at_top,
    output logic [3:0] phase0, phase1, phase2, phase3,
    output logic [3:0] enable,
    output logic [2:0] trim
);

    // WORD ORDER
    // The word is sent most significant bit first, so the first bit shifted in ends in bit 22.
    //   [22:19] phase3   [18:15] phase2   [14:11] phase1   [10:7] phase0   [6:3] enable[3:0]   [2:0] trim
    localparam int WORD_BITS = 23;

    logic [WORD_BITS-1:0] word;
    logic                 loading;             // load as sampled on the last rising edge

    // GAIN SEQUENCER
    vga_sequencer sequencer (
        .clk, .rst_n, .start, .start_code, .step_clocks, .therm, .at_top
    );

    // SHIFT REGISTER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            word <= '0;
            loading <= 1'b0;
        end else begin
            loading <= load;
            if (load)
                word <= {word[WORD_BITS-2:0], sdi};
        end

    // OUTPUT REGISTERS
    // The word is taken on the first rising edge that samples load low, so every output bit changes on one
    // edge and a load while the sequencer ramps touches none of its inputs.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            {phase3, phase2, phase1, phase0} <= '0;
            enable <= '0;
            trim <= NOMINAL_TRIM;
        end else if (loading && !load)
            {phase3, phase2, phase1, phase0, enable, trim} <= word;

endmodule
