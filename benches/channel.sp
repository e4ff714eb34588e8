reechogain whole channel stepping every code under a 5 MHz burst
.include $ROOT/spice/vga_cell.spice
.include $ROOT/spice/vga_core.spice
.include $ROOT/spice/vga_analog.spice
.include $ROOT/spice/vga_channel.spice

* SIMULATOR OPTIONS
* Gear damps the stiff analog nodes. It had stopped at clock edges inside the kit flops, which run in Icarus
* here. A run at reltol=1e-5 moved vector_error_pct by less than 0.001 points.
.options method=gear reltol=1e-4

* STIMULUS TIMES
* Rising clock edges fall on every multiple of the period. start is high across one edge each time.
.param clock_period=50n edge=1n
.param cm_offset=0
.param release_time=0.1u start_time=0.21u
.param reset_time=8.7u restart_code_time=8.8u restart_release=9.0u restart_time=9.06u
.param pulse_width=50n stop_time=10.6u
.csparam start_time={start_time} stop_time={stop_time}

* GATE-LEVEL SEQUENCER IN D_COSIM
* The synthesised netlist on the kit's cell Verilog runs in Icarus, and its therm outputs pass through kit
* buffers, so the drivers see real edges. The bridges are given explicitly, because the ones that ngspice
* inserts by itself did not switch at 1.2 V. Both input thresholds sit at half the supply, because a clock edge
* that passed through the unknown state between two thresholds set the kit flops to X. Vector ports map most
* significant bit first.
.subckt vga_sequencer clk rst_n start start_code0 start_code1 start_code2 start_code3
+ step_clocks0 step_clocks1 step_clocks2 step_clocks3 step_clocks4 step_clocks5 step_clocks6 step_clocks7
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 at_top vddd vss
Ainputs [clk rst_n start start_code3 start_code2 start_code1 start_code0
+ step_clocks7 step_clocks6 step_clocks5 step_clocks4 step_clocks3 step_clocks2 step_clocks1 step_clocks0]
+ [dclk drst_n dstart dcode3 dcode2 dcode1 dcode0 dstep7 dstep6 dstep5 dstep4 dstep3 dstep2 dstep1 dstep0] sequencer_in
Agates [dclk drst_n dstart dcode3 dcode2 dcode1 dcode0 dstep7 dstep6 dstep5 dstep4 dstep3 dstep2 dstep1 dstep0]
+ [dtherm7 dtherm6 dtherm5 dtherm4 dtherm3 dtherm2 dtherm1 dtherm0 dat_top] sequencer_gates
Aoutputs [dtherm7 dtherm6 dtherm5 dtherm4 dtherm3 dtherm2 dtherm1 dtherm0 dat_top]
+ [q7 q6 q5 q4 q3 q2 q1 q0 qtop] sequencer_out
.model sequencer_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=100p fall_delay=100p
.model sequencer_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/vga_sequencer.vvp"]
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=200p t_fall=200p

* OUTPUT BUFFERS
XB0 therm0 q0 vddd vss sg13g2_buf_1
XB1 therm1 q1 vddd vss sg13g2_buf_1
XB2 therm2 q2 vddd vss sg13g2_buf_1
XB3 therm3 q3 vddd vss sg13g2_buf_1
XB4 therm4 q4 vddd vss sg13g2_buf_1
XB5 therm5 q5 vddd vss sg13g2_buf_1
XB6 therm6 q6 vddd vss sg13g2_buf_1
XB7 therm7 q7 vddd vss sg13g2_buf_1
XBT at_top qtop vddd vss sg13g2_buf_1
.ends vga_sequencer

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* REFERENCE CURRENT
Iref vdda iref 10u
Rref vdda iref 10meg

* VCMI LOAD
Cvcmi vcmi 0 2p

* DIFFERENTIAL SOURCE
* 25 mV differential peak, 0.4 Vpp out at the top code, from 1 kOhm with its common mode at vcmi
Ecm cm 0 vcmi 0 1
Vsp sp0 cm sin({cm_offset} 12.5m 5meg)
Vsn sn0 cm sin({cm_offset} -12.5m 5meg)
Rsp sp0 inp 500
Rsn sn0 inn 500

* CLOCK
* 20 MHz through 100 Ohm
Vclk clk0 0 pulse(0 {vdd} 0 {edge} {edge} {clock_period / 2 - edge} {clock_period})
Rclk clk0 clk 100
Cclk clk 0 0.2p

* RESET AND START
* The ramp starts at code 1. A reset and a start at code 8 follow it.
Vrst rst0 0 pwl(0 0 {release_time} 0 {release_time + edge} {vdd} {reset_time} {vdd} {reset_time + edge} 0
+ {restart_release} 0 {restart_release + edge} {vdd})
Rrst rst0 rst_n 1k
Crst rst_n 0 0.2p
Vstart start0 0 pwl(0 0 {start_time} 0 {start_time + edge} {vdd} {start_time + pulse_width} {vdd}
+ {start_time + pulse_width + edge} 0 {restart_time} 0 {restart_time + edge} {vdd} {restart_time + pulse_width} {vdd}
+ {restart_time + pulse_width + edge} 0)
Rstart start0 start 1k
Cstart start 0 0.2p

* START CODE
* 1 for the ramp, 8 for the restart
Vsc0 sc00 0 pwl(0 {vdd} {restart_code_time} {vdd} {restart_code_time + edge} 0)
Vsc3 sc30 0 pwl(0 0 {restart_code_time} 0 {restart_code_time + edge} {vdd})
Rsc0 sc00 start_code0 1k
Rsc1 0 start_code1 1k
Rsc2 0 start_code2 1k
Rsc3 sc30 start_code3 1k

* STEP CLOCKS
* 20 clocks, 1 us a step
Rst0 0 step_clocks0 1k
Rst1 0 step_clocks1 1k
Rst2 vddd step_clocks2 1k
Rst3 0 step_clocks3 1k
Rst4 vddd step_clocks4 1k
Rst5 0 step_clocks5 1k
Rst6 0 step_clocks6 1k
Rst7 0 step_clocks7 1k

* CHANNEL
XDUT inp inn vcmi outp outn iref clk rst_n start start_code0 start_code1 start_code2 start_code3
+ step_clocks0 step_clocks1 step_clocks2 step_clocks3 step_clocks4 step_clocks5 step_clocks6 step_clocks7
+ at_top vdda vddd 0 vga_channel
Cop outp 0 2p
Con outn 0 2p
Cat at_top 0 10f

.save v(vdda) v(inp) v(inn) v(outp) v(outn) v(xdut.therm0) v(xdut.therm1) v(xdut.therm2) v(xdut.therm3)
+ v(xdut.therm4) v(xdut.therm5) v(xdut.therm6) v(xdut.therm7) v(xdut.xana.vdrv)
+ v(xdut.xana.s0) v(xdut.xana.s1) v(xdut.xana.s2) v(xdut.xana.s3) v(xdut.xana.s4) v(xdut.xana.s5) v(xdut.xana.s6)
+ v(xdut.xana.s7) v(xdut.xana.x0) v(xdut.xana.x1) v(xdut.xana.x2) v(xdut.xana.x3) v(xdut.xana.x4) v(xdut.xana.x5)
+ v(xdut.xana.x6) v(xdut.xana.x7)
.control
set num_threads=1
tran 1n $&stop_time

* RECORD FOR THE SINE FIT
* Time is written to full double precision, because two time points just after a clock edge can lie closer
* than the default nine digits resolve, and the fit rejects a record whose time does not rise.
set numdgt=16
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let code = (v(xdut.therm0) + v(xdut.therm1) + v(xdut.therm2) + v(xdut.therm3) + v(xdut.therm4) + v(xdut.therm5) + v(xdut.therm6) + v(xdut.therm7)) / v(vdda)
set wr_singlescale
set wr_vecnames
wrdata channel.txt vin vout code

* DRIVER GATE DIP AT A STEP
* how far the higher of a driver's two gates falls below vdrv, worst driver after the first start
let vdrv = v(xdut.xana.vdrv)
let dip = vdrv * 0
foreach n 0 1 2 3 4 5 6 7
  let high = (v(xdut.xana.s$n) + v(xdut.xana.x$n) + abs(v(xdut.xana.s$n) - v(xdut.xana.x$n))) / 2
  let below = vdrv - high
  let dip = (dip + below + abs(dip - below)) / 2
end
meas tran dip_worst max dip from=$&start_time to=$&stop_time
let drive_dip_mv = dip_worst * 1000
print drive_dip_mv
.endc
.end
