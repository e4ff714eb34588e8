reechogain slice transient: four channels at four loaded states through the whole ramp
.include $ROOT/spice/vga_cell.spice
.include $ROOT/spice/vga_core.spice
.include $ROOT/spice/vga_analog.spice
.include $ROOT/spice/vga_rotator.spice
.include $ROOT/spice/vga_slice.spice
.include $ROOT/benches/slice_ctrl_cosim.inc

* SIMULATOR OPTIONS
* The four channels with their rotators are about 1,600 MOS devices, and the run's time goes into their
* evaluation at every time point. KLU took a fifth of Sparse 1.3's time on the first microsecond. reltol=1e-3
* and trtol=7 (set in the control section, where xtrtol keeps XSPICE from lowering it to 1) took the whole run
* from 577 s to about 355 s, with the same phase error and supply power as at reltol=1e-4 and trtol=1.
.options method=gear reltol=1e-3 klu

* STIMULUS TIMES
* Rising clock edges fall on every multiple of the period. The word's 24 bits are sampled on the edges
* from first_bit on, sdi changing half a period before each, and load falls half a period after the last.
* start is high across the edge on which the word takes effect, so code 1 comes one clock later.
.param clock_period=50n edge=1n
.param release_time=0.1u first_bit=0.2u start_time=1.36u pulse_width=50n stop_time=8.25u
.csparam start_time={start_time} stop_time={stop_time}

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* REFERENCE CURRENT
Iref vdda iref 10u
Rref vdda iref 10meg

* CHANNEL INPUTS
* 25 mV differential peak into every channel, 0.4 Vpp out at the top code, from 1 kOhm with its common mode
* at that channel's vcmi
Cvcmi0 vcmi0 0 2p
Ecm0 cm0 0 vcmi0 0 1
Vsp0 sp0 cm0 sin(0 12.5m 5meg)
Vsn0 sn0 cm0 sin(0 -12.5m 5meg)
Rsp0 sp0 inp0 500
Rsn0 sn0 inn0 500
Cvcmi1 vcmi1 0 2p
Ecm1 cm1 0 vcmi1 0 1
Vsp1 sp1 cm1 sin(0 12.5m 5meg)
Vsn1 sn1 cm1 sin(0 -12.5m 5meg)
Rsp1 sp1 inp1 500
Rsn1 sn1 inn1 500
Cvcmi2 vcmi2 0 2p
Ecm2 cm2 0 vcmi2 0 1
Vsp2 sp2 cm2 sin(0 12.5m 5meg)
Vsn2 sn2 cm2 sin(0 -12.5m 5meg)
Rsp2 sp2 inp2 500
Rsn2 sn2 inn2 500
Cvcmi3 vcmi3 0 2p
Ecm3 cm3 0 vcmi3 0 1
Vsp3 sp3 cm3 sin(0 12.5m 5meg)
Vsn3 sn3 cm3 sin(0 -12.5m 5meg)
Rsp3 sp3 inp3 500
Rsn3 sn3 inn3 500

* CLOCK
* 20 MHz through 100 Ohm
Vclk clk0 0 pulse(0 {vdd} 0 {edge} {edge} {clock_period / 2 - edge} {clock_period})
Rclk clk0 clk 100
Cclk clk 0 0.2p

* RESET, START, START CODE 1, 16 CLOCKS A STEP
* Each code step leaves a differential tail of a few millivolts that the rotator's couplings stretch to
* about a microsecond, so 800 ns dwells are kept: at 600 ns and a 40 MHz clock the worst dwell read 1.3 degrees
* against 0.16, and the run took longer, since every clock edge is a breakpoint.
Vrst rst0 0 pwl(0 0 {release_time} 0 {release_time + edge} {vdd})
Rrst rst0 rst_n 1k
Crst rst_n 0 0.2p
Vstart start0 0 pwl(0 0 {start_time} 0 {start_time + edge} {vdd} {start_time + pulse_width} {vdd}
+ {start_time + pulse_width + edge} 0)
Rstart start0 start 1k
Cstart start 0 0.2p
Rsc0 vddd start_code0 1k
Rsc1 0 start_code1 1k
Rsc2 0 start_code2 1k
Rsc3 0 start_code3 1k
Rst0 0 step_clocks0 1k
Rst1 0 step_clocks1 1k
Rst2 0 step_clocks2 1k
Rst3 0 step_clocks3 1k
Rst4 vddd step_clocks4 1k
Rst5 0 step_clocks5 1k
Rst6 0 step_clocks6 1k
Rst7 0 step_clocks7 1k

* PHASE WORD
* states 0, 5, 10 and 15 on channels 0 to 3, every channel enabled, the corner's trim code,
* sent from phase3's most significant bit to trim's least
Vsdi sdi0 0 pwl(0 0
+ {first_bit + 0 * clock_period - clock_period / 2} 0 {first_bit + 0 * clock_period - clock_period / 2 + edge} {vdd}
+ {first_bit + 1 * clock_period - clock_period / 2} {vdd} {first_bit + 1 * clock_period - clock_period / 2 + edge} {vdd}
+ {first_bit + 2 * clock_period - clock_period / 2} {vdd} {first_bit + 2 * clock_period - clock_period / 2 + edge} {vdd}
+ {first_bit + 3 * clock_period - clock_period / 2} {vdd} {first_bit + 3 * clock_period - clock_period / 2 + edge} {vdd}
+ {first_bit + 4 * clock_period - clock_period / 2} {vdd} {first_bit + 4 * clock_period - clock_period / 2 + edge} {vdd}
+ {first_bit + 5 * clock_period - clock_period / 2} {vdd} {first_bit + 5 * clock_period - clock_period / 2 + edge} 0
+ {first_bit + 6 * clock_period - clock_period / 2} 0 {first_bit + 6 * clock_period - clock_period / 2 + edge} {vdd}
+ {first_bit + 7 * clock_period - clock_period / 2} {vdd} {first_bit + 7 * clock_period - clock_period / 2 + edge} 0
+ {first_bit + 8 * clock_period - clock_period / 2} 0 {first_bit + 8 * clock_period - clock_period / 2 + edge} 0
+ {first_bit + 9 * clock_period - clock_period / 2} 0 {first_bit + 9 * clock_period - clock_period / 2 + edge} {vdd}
+ {first_bit + 10 * clock_period - clock_period / 2} {vdd} {first_bit + 10 * clock_period - clock_period / 2 + edge} 0
+ {first_bit + 11 * clock_period - clock_period / 2} 0 {first_bit + 11 * clock_period - clock_period / 2 + edge} {vdd}
+ {first_bit + 12 * clock_period - clock_period / 2} {vdd} {first_bit + 12 * clock_period - clock_period / 2 + edge} 0
+ {first_bit + 13 * clock_period - clock_period / 2} 0 {first_bit + 13 * clock_period - clock_period / 2 + edge} 0
+ {first_bit + 14 * clock_period - clock_period / 2} 0 {first_bit + 14 * clock_period - clock_period / 2 + edge} 0
+ {first_bit + 15 * clock_period - clock_period / 2} 0 {first_bit + 15 * clock_period - clock_period / 2 + edge} 0
+ {first_bit + 16 * clock_period - clock_period / 2} 0 {first_bit + 16 * clock_period - clock_period / 2 + edge} {vdd}
+ {first_bit + 17 * clock_period - clock_period / 2} {vdd} {first_bit + 17 * clock_period - clock_period / 2 + edge} {vdd}
+ {first_bit + 18 * clock_period - clock_period / 2} {vdd} {first_bit + 18 * clock_period - clock_period / 2 + edge} {vdd}
+ {first_bit + 19 * clock_period - clock_period / 2} {vdd} {first_bit + 19 * clock_period - clock_period / 2 + edge} {vdd}
+ {first_bit + 20 * clock_period - clock_period / 2} {vdd} {first_bit + 20 * clock_period - clock_period / 2 + edge} {vdd * (floor(trim / 8) - 2 * floor(trim / 16))}
+ {first_bit + 21 * clock_period - clock_period / 2} {vdd * (floor(trim / 8) - 2 * floor(trim / 16))} {first_bit + 21 * clock_period - clock_period / 2 + edge} {vdd * (floor(trim / 4) - 2 * floor(trim / 8))}
+ {first_bit + 22 * clock_period - clock_period / 2} {vdd * (floor(trim / 4) - 2 * floor(trim / 8))} {first_bit + 22 * clock_period - clock_period / 2 + edge} {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
+ {first_bit + 23 * clock_period - clock_period / 2} {vdd * (floor(trim / 2) - 2 * floor(trim / 4))} {first_bit + 23 * clock_period - clock_period / 2 + edge} {vdd * (floor(trim / 1) - 2 * floor(trim / 2))}
+ )
Rsdi sdi0 sdi 1k
Csdi sdi 0 0.2p
Vload load0 0 pwl(0 0 {first_bit - clock_period / 2} 0 {first_bit - clock_period / 2 + edge} {vdd}
+ {first_bit + 23.5 * clock_period} {vdd} {first_bit + 23.5 * clock_period + edge} 0)
Rload load0 load 1k
Cload load 0 0.2p

* CONTROLLER
XCTRL clk rst_n start start_code0 start_code1 start_code2 start_code3
+ step_clocks0 step_clocks1 step_clocks2 step_clocks3 step_clocks4 step_clocks5 step_clocks6 step_clocks7 sdi load
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 at_top
+ phase0_0 phase0_1 phase0_2 phase0_3 phase1_0 phase1_1 phase1_2 phase1_3
+ phase2_0 phase2_1 phase2_2 phase2_3 phase3_0 phase3_1 phase3_2 phase3_3
+ enable0 enable1 enable2 enable3 trim0 trim1 trim2 trim3 vddd 0 vga_slice_ctrl
Cat at_top 0 10f

* SLICE
XDUT inp0 inn0 vcmi0 outp0 outn0 inp1 inn1 vcmi1 outp1 outn1
+ inp2 inn2 vcmi2 outp2 outn2 inp3 inn3 vcmi3 outp3 outn3 iref
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ phase0_0 phase0_1 phase0_2 phase0_3 phase1_0 phase1_1 phase1_2 phase1_3
+ phase2_0 phase2_1 phase2_2 phase2_3 phase3_0 phase3_1 phase3_2 phase3_3
+ enable0 enable1 enable2 enable3 trim0 trim1 trim2 trim3 vdda 0 vga_slice
Cop0 outp0 0 2p
Con0 outn0 0 2p
Cop1 outp1 0 2p
Con1 outn1 0 2p
Cop2 outp2 0 2p
Con2 outn2 0 2p
Cop3 outp3 0 2p
Con3 outn3 0 2p

.save v(vdda) v(vddd) i(vdda) i(vddd) v(inp0) v(inn0) v(outp0) v(outn0) v(inp1) v(inn1) v(outp1) v(outn1)
+ v(inp2) v(inn2) v(outp2) v(outn2) v(inp3) v(inn3) v(outp3) v(outn3)
+ v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
.control
set num_threads=1
set xtrtol=7
* A step of at most 2.5 ns, 80 points a period of 5 MHz. Under the 1 ns cap the run spent 1,000 time points a
* microsecond with the clock stopped, and took 366 s against 248 s, with the phase error 0.149 against 0.152 degree.
tran 2.5n $&stop_time

* RECORDS FOR THE SINE FIT
* one per channel, time at full double precision as in the channel bench
set numdgt=16
set wr_singlescale
set wr_vecnames
let code = (v(therm0) + v(therm1) + v(therm2) + v(therm3) + v(therm4) + v(therm5) + v(therm6) + v(therm7)) / v(vdda)
foreach k 0 1 2 3
  let vin = v(inp$k) - v(inn$k)
  let vout = v(outp$k) - v(outn$k)
  wrdata channel{$k}.txt vin vout code
end

* MEAN POWER
* all supplies with the clock running, from the start of the ramp to the end
let supply_power = -(v(vdda) * i(vdda) + v(vddd) * i(vddd))
meas tran power_w avg supply_power from=$&start_time to=$&stop_time
let power_mw = power_w * 1000
print power_mw
.endc
.end
