set liberty $::env(CTRL_LIBERTY)
set out $::env(CTRL_OUT)

# ELABORATE
yosys read_liberty -lib $liberty
yosys read_slang {*}$::env(CTRL_RTL)
yosys hierarchy -check -top vga_slice_ctrl

# read_slang elaborates the sequencer inline, with its signals named sequencer.*. Its at_top and therm[7]
# have the same next state. Keep both flops, because opt_merge would join them and the netlist cannot give
# two ports one node.
yosys setattr -set keep 1 w:sequencer.at_top w:sequencer.therm %u %ci1 w:* %d
yosys synth -top vga_slice_ctrl -flatten

# MAP TO SG13G2_STDCELL
# dfrbp_2 is left out, as in the sg13g2 platform of the OpenROAD flow.
yosys dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_2
yosys opt
yosys abc -liberty $liberty
yosys opt_clean
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys splitnets
yosys opt_clean -purge

# CHECK AND WRITE
yosys check -assert
yosys tee -o $out/stat.txt stat -liberty $liberty
yosys write_verilog -noattr $out/vga_slice_ctrl.v
yosys write_json $out/vga_slice_ctrl.json
