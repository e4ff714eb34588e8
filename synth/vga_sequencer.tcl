set liberty $::env(SEQ_LIBERTY)
set rtl $::env(SEQ_RTL)
set out $::env(SEQ_OUT)

# ELABORATE
yosys read_liberty -lib $liberty
yosys read_slang $rtl
yosys hierarchy -check -top vga_sequencer

# at_top and therm[7] have the same next state. Keep both flops, because opt_merge would join them and the
# netlist cannot give two ports one node.
yosys setattr -set keep 1 w:at_top w:therm %u %ci1 w:* %d
yosys synth -top vga_sequencer -flatten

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
yosys write_verilog -noattr $out/vga_sequencer.v
yosys write_json $out/vga_sequencer.json
