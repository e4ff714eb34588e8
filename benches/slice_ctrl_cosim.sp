reechogain slice controller in d_cosim loading one word during a ramp
.include $ROOT/benches/slice_ctrl_cosim.inc

* STIMULUS TIMES
* Rising clock edges fall on every multiple of the period, and inputs change on falling edges. start is high
* across the edge at 0.25 us. The word shifts in on the 24 edges from 0.35 us and is taken at 1.55 us, while
* the ramp from code 2 steps every 4 clocks from 0.85 us to 1.85 us.
.param clock_period=50n edge=1n
.param release_time=0.1u start_time=0.21u pulse_width=50n
.param load_time=0.325u load_end=1.525u
.param early_time=1.4u late_time=2.0u stop_time=2.1u
.csparam half_supply={vdd / 2} early_time={early_time} late_time={late_time} stop_time={stop_time}

* SUPPLY
Vddd vddd 0 {vdd}

* CLOCK
* 20 MHz through 100 Ohm
Vclk clk0 0 pulse(0 {vdd} 0 {edge} {edge} {clock_period / 2 - edge} {clock_period})
Rclk clk0 clk 100
Cclk clk 0 0.2p

* RESET AND START
Vrst rst0 0 pwl(0 0 {release_time} 0 {release_time + edge} {vdd})
Rrst rst0 rst_n 1k
Crst rst_n 0 0.2p
Vstart start0 0 pwl(0 0 {start_time} 0 {start_time + edge} {vdd} {start_time + pulse_width} {vdd}
+ {start_time + pulse_width + edge} 0)
Rstart start0 start 1k
Cstart start 0 0.2p

* START CODE 2 AND STEP CLOCKS 4
Rsc0 0 start_code0 1k
Rsc1 vddd start_code1 1k
Rsc2 0 start_code2 1k
Rsc3 0 start_code3 1k
Rst0 0 step_clocks0 1k
Rst1 0 step_clocks1 1k
Rst2 vddd step_clocks2 1k
Rst3 0 step_clocks3 1k
Rst4 0 step_clocks4 1k
Rst5 0 step_clocks5 1k
Rst6 0 step_clocks6 1k
Rst7 0 step_clocks7 1k

* SHIFT WORD
* 1011 0110 1101 0010 1010 0011: phase3 11, phase2 6, phase1 13, phase0 2, enable 1010, trim 3
Vload load0 0 pwl(0 0 {load_time} 0 {load_time + edge} {vdd} {load_end} {vdd} {load_end + edge} 0)
Rload load0 load 1k
Cload load 0 0.2p
Vsdi sdi0 0 pwl(0 0 325n 0 326n {vdd} 375n {vdd} 376n 0 425n 0 426n {vdd} 525n {vdd} 526n 0 575n 0 576n {vdd}
+ 675n {vdd} 676n 0 725n 0 726n {vdd} 825n {vdd} 826n 0 875n 0 876n {vdd} 925n {vdd} 926n 0 1025n 0 1026n {vdd}
+ 1075n {vdd} 1076n 0 1125n 0 1126n {vdd} 1175n {vdd} 1176n 0 1225n 0 1226n {vdd} 1275n {vdd} 1276n 0 1425n 0
+ 1426n {vdd})
Rsdi sdi0 sdi 1k
Csdi sdi 0 0.2p

* CONTROLLER
XCTRL clk rst_n start start_code0 start_code1 start_code2 start_code3
+ step_clocks0 step_clocks1 step_clocks2 step_clocks3 step_clocks4 step_clocks5 step_clocks6 step_clocks7 sdi load
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 at_top
+ phase0_0 phase0_1 phase0_2 phase0_3 phase1_0 phase1_1 phase1_2 phase1_3
+ phase2_0 phase2_1 phase2_2 phase2_3 phase3_0 phase3_1 phase3_2 phase3_3
+ enable0 enable1 enable2 enable3 trim0 trim1 trim2 trim3 vddd 0 vga_slice_ctrl

* OUTPUT LOADS
* about one driver input each
Ct0 therm0 0 10f
Ct1 therm1 0 10f
Ct2 therm2 0 10f
Ct3 therm3 0 10f
Ct4 therm4 0 10f
Ct5 therm5 0 10f
Ct6 therm6 0 10f
Ct7 therm7 0 10f
Ctop at_top 0 10f
Cp00 phase0_0 0 10f
Cp01 phase0_1 0 10f
Cp02 phase0_2 0 10f
Cp03 phase0_3 0 10f
Cp10 phase1_0 0 10f
Cp11 phase1_1 0 10f
Cp12 phase1_2 0 10f
Cp13 phase1_3 0 10f
Cp20 phase2_0 0 10f
Cp21 phase2_1 0 10f
Cp22 phase2_2 0 10f
Cp23 phase2_3 0 10f
Cp30 phase3_0 0 10f
Cp31 phase3_1 0 10f
Cp32 phase3_2 0 10f
Cp33 phase3_3 0 10f
Ce0 enable0 0 10f
Ce1 enable1 0 10f
Ce2 enable2 0 10f
Ce3 enable3 0 10f
Cr0 trim0 0 10f
Cr1 trim1 0 10f
Cr2 trim2 0 10f
Cr3 trim3 0 10f

.control
set num_threads=1
tran 0.2n $&stop_time

* WORD ON THE OUTPUTS
* Bits in word order, most significant first. Before the taking edge the outputs hold the reset word (trim 8),
* after it the shifted word.
compose reset_word values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0
compose shifted_word values 1 0 1 1 0 1 1 0 1 1 0 1 0 0 1 0 1 0 1 0 0 0 1 1
let early_errors = 0
let late_errors = 0
let index = 0
foreach node phase3_3 phase3_2 phase3_1 phase3_0 phase2_3 phase2_2 phase2_1 phase2_0 phase1_3 phase1_2 phase1_1 phase1_0 phase0_3 phase0_2 phase0_1 phase0_0 enable3 enable2 enable1 enable0 trim3 trim2 trim1 trim0
  meas tran early_level find v($node) at=$&early_time
  meas tran late_level find v($node) at=$&late_time
  let early_errors = early_errors + ((early_level gt half_supply) ne reset_word[index])
  let late_errors = late_errors + ((late_level gt half_supply) ne shifted_word[index])
  let index = index + 1
end
let ctrl_cosim_bits = index
let ctrl_cosim_early_errors = early_errors
let ctrl_cosim_word_errors = late_errors
print ctrl_cosim_bits ctrl_cosim_early_errors ctrl_cosim_word_errors

* RAMP EDGES
* therm0 and therm1 rise on the first two walk clocks, therm2 to therm7 every 4 clocks from 0.85 us, and
* at_top with therm7. The offset is each rise from its clock edge, worst first and least.
compose expected_rise values 0.3u 0.35u 0.85u 1.05u 1.25u 1.45u 1.65u 1.85u 1.85u
let offset_worst = 0
let offset_least = 1
let index = 0
foreach node therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 at_top
  meas tran rise_time when v($node)=$&half_supply rise=1
  let offset = rise_time - expected_rise[index]
  let offset_worst = offset_worst + (offset - offset_worst) * (offset gt offset_worst)
  let offset_least = offset_least + (offset - offset_least) * (offset lt offset_least)
  let index = index + 1
end
let ctrl_cosim_step_delay_worst_ns = offset_worst * 1e9
let ctrl_cosim_step_delay_least_ns = offset_least * 1e9
print ctrl_cosim_step_delay_worst_ns ctrl_cosim_step_delay_least_ns
meas tran ctrl_cosim_final_code_v find v(therm7) at=$&late_time
.endc
.end
