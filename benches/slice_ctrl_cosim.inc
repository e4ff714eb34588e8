* SLICE CONTROLLER IN D_COSIM
* The synthesised netlist on the kit's cell Verilog runs in Icarus, and every output passes through a kit
* buffer, so the channel drivers and the rotator's switch drivers see real edges. The bridges are given
* explicitly with both input thresholds at half the supply, as for the sequencer in the channel bench. Vector
* ports map most significant bit first, in the module's port order.
.subckt vga_slice_ctrl clk rst_n start start_code0 start_code1 start_code2 start_code3
+ step_clocks0 step_clocks1 step_clocks2 step_clocks3 step_clocks4 step_clocks5 step_clocks6 step_clocks7 sdi load
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 at_top
+ phase0_0 phase0_1 phase0_2 phase0_3 phase1_0 phase1_1 phase1_2 phase1_3
+ phase2_0 phase2_1 phase2_2 phase2_3 phase3_0 phase3_1 phase3_2 phase3_3
+ enable0 enable1 enable2 enable3 trim0 trim1 trim2 trim3 vddd vss
Ainputs [clk rst_n start start_code3 start_code2 start_code1 start_code0 step_clocks7 step_clocks6
+ step_clocks5 step_clocks4 step_clocks3 step_clocks2 step_clocks1 step_clocks0 sdi load] [dclk drst_n dstart
+ dstart_code3 dstart_code2 dstart_code1 dstart_code0 dstep_clocks7 dstep_clocks6 dstep_clocks5 dstep_clocks4
+ dstep_clocks3 dstep_clocks2 dstep_clocks1 dstep_clocks0 dsdi dload] ctrl_in
Agates [dclk drst_n dstart dstart_code3 dstart_code2 dstart_code1 dstart_code0 dstep_clocks7 dstep_clocks6
+ dstep_clocks5 dstep_clocks4 dstep_clocks3 dstep_clocks2 dstep_clocks1 dstep_clocks0 dsdi dload] [dtherm7
+ dtherm6 dtherm5 dtherm4 dtherm3 dtherm2 dtherm1 dtherm0 dat_top dphase0_3 dphase0_2 dphase0_1 dphase0_0
+ dphase1_3 dphase1_2 dphase1_1 dphase1_0 dphase2_3 dphase2_2 dphase2_1 dphase2_0 dphase3_3 dphase3_2
+ dphase3_1 dphase3_0 denable3 denable2 denable1 denable0 dtrim3 dtrim2 dtrim1 dtrim0] ctrl_gates
Aoutputs [dtherm7 dtherm6 dtherm5 dtherm4 dtherm3 dtherm2 dtherm1 dtherm0 dat_top dphase0_3 dphase0_2
+ dphase0_1 dphase0_0 dphase1_3 dphase1_2 dphase1_1 dphase1_0 dphase2_3 dphase2_2 dphase2_1 dphase2_0
+ dphase3_3 dphase3_2 dphase3_1 dphase3_0 denable3 denable2 denable1 denable0 dtrim3 dtrim2 dtrim1 dtrim0]
+ [qtherm7 qtherm6 qtherm5 qtherm4 qtherm3 qtherm2 qtherm1 qtherm0 qat_top qphase0_3 qphase0_2 qphase0_1
+ qphase0_0 qphase1_3 qphase1_2 qphase1_1 qphase1_0 qphase2_3 qphase2_2 qphase2_1 qphase2_0 qphase3_3
+ qphase3_2 qphase3_1 qphase3_0 qenable3 qenable2 qenable1 qenable0 qtrim3 qtrim2 qtrim1 qtrim0] ctrl_out
.model ctrl_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=100p fall_delay=100p
.model ctrl_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/slice_ctrl/vga_slice_ctrl.vvp"]
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=200p t_fall=200p

* OUTPUT BUFFERS
XB_therm0 therm0 qtherm0 vddd vss sg13g2_buf_1
XB_therm1 therm1 qtherm1 vddd vss sg13g2_buf_1
XB_therm2 therm2 qtherm2 vddd vss sg13g2_buf_1
XB_therm3 therm3 qtherm3 vddd vss sg13g2_buf_1
XB_therm4 therm4 qtherm4 vddd vss sg13g2_buf_1
XB_therm5 therm5 qtherm5 vddd vss sg13g2_buf_1
XB_therm6 therm6 qtherm6 vddd vss sg13g2_buf_1
XB_therm7 therm7 qtherm7 vddd vss sg13g2_buf_1
XB_at_top at_top qat_top vddd vss sg13g2_buf_1
XB_phase0_0 phase0_0 qphase0_0 vddd vss sg13g2_buf_1
XB_phase0_1 phase0_1 qphase0_1 vddd vss sg13g2_buf_1
XB_phase0_2 phase0_2 qphase0_2 vddd vss sg13g2_buf_1
XB_phase0_3 phase0_3 qphase0_3 vddd vss sg13g2_buf_1
XB_phase1_0 phase1_0 qphase1_0 vddd vss sg13g2_buf_1
XB_phase1_1 phase1_1 qphase1_1 vddd vss sg13g2_buf_1
XB_phase1_2 phase1_2 qphase1_2 vddd vss sg13g2_buf_1
XB_phase1_3 phase1_3 qphase1_3 vddd vss sg13g2_buf_1
XB_phase2_0 phase2_0 qphase2_0 vddd vss sg13g2_buf_1
XB_phase2_1 phase2_1 qphase2_1 vddd vss sg13g2_buf_1
XB_phase2_2 phase2_2 qphase2_2 vddd vss sg13g2_buf_1
XB_phase2_3 phase2_3 qphase2_3 vddd vss sg13g2_buf_1
XB_phase3_0 phase3_0 qphase3_0 vddd vss sg13g2_buf_1
XB_phase3_1 phase3_1 qphase3_1 vddd vss sg13g2_buf_1
XB_phase3_2 phase3_2 qphase3_2 vddd vss sg13g2_buf_1
XB_phase3_3 phase3_3 qphase3_3 vddd vss sg13g2_buf_1
XB_enable0 enable0 qenable0 vddd vss sg13g2_buf_1
XB_enable1 enable1 qenable1 vddd vss sg13g2_buf_1
XB_enable2 enable2 qenable2 vddd vss sg13g2_buf_1
XB_enable3 enable3 qenable3 vddd vss sg13g2_buf_1
XB_trim0 trim0 qtrim0 vddd vss sg13g2_buf_1
XB_trim1 trim1 qtrim1 vddd vss sg13g2_buf_1
XB_trim2 trim2 qtrim2 vddd vss sg13g2_buf_1
XB_trim3 trim3 qtrim3 vddd vss sg13g2_buf_1
.ends vga_slice_ctrl
