module vga_sequencer (input clk
