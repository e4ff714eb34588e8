module vga_slice_ctrl (input clk
