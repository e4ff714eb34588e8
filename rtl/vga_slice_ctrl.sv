// Slice controller holding the gain sequencer and the phase, enable and trim shift register.
module vga_slice_ctrl #(
    parameter logic [3:0] NOMINAL_TRIM = 4'd8    // the rotator's untrimmed RC
) (
    input  logic       clk, rst_n, start,
    input  logic [3:0] start_code,
    input  logic [7:0] step_clocks,
    input  logic       sdi, load,
    output logic [7:0] therm,
    output logic       at_top,
    output logic [3:0] phase0, phase1, phase2, phase3,
    output logic [3:0] enable,
    output logic [3:0] trim
);

    // WORD ORDER
    // The word is sent most significant bit first, so the first bit shifted in ends in bit 23.
    //   [23:20] phase3   [19:16] phase2   [15:12] phase1   [11:8] phase0   [7:4] enable[3:0]   [3:0] trim
    localparam int WORD_BITS = 24;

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
    // rst_n is the power-on reset of the word as well as of the gain code, so it disables every channel. A
    // line's mute between echoes is a start with start_code 0 and step_clocks 0, which leaves the word alone.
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
