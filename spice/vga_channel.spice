* vga_channel
.subckt vga_channel inp inn vcmi outp outn iref clk rst_n start start_code0 start_code1 start_code2 start_code3
+ step_clocks0 step_clocks1 step_clocks2 step_clocks3 step_clocks4 step_clocks5 step_clocks6 step_clocks7
+ at_top vdda vddd vss
* ANALOG
XANA inp inn vcmi outp outn iref therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 vdda vss vga_analog

* SEQUENCER
XSEQ clk rst_n start start_code0 start_code1 start_code2 start_code3
+ step_clocks0 step_clocks1 step_clocks2 step_clocks3 step_clocks4 step_clocks5 step_clocks6 step_clocks7
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 at_top vddd vss vga_sequencer

* ESTIMATED WIRING
* therm lines from the sequencer to the drivers
XWT0 therm0 vss cparasitic c=30f
XWT1 therm1 vss cparasitic c=30f
XWT2 therm2 vss cparasitic c=30f
XWT3 therm3 vss cparasitic c=30f
XWT4 therm4 vss cparasitic c=30f
XWT5 therm5 vss cparasitic c=30f
XWT6 therm6 vss cparasitic c=30f
XWT7 therm7 vss cparasitic c=30f
.ends vga_channel
