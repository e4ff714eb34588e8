* vga_slice_channel
.subckt vga_slice_channel inp inn vcmi outp outn iref ibias therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ phase0 phase1 phase2 phase3 trim0 trim1 trim2 trim3 enable vdda vss
* CHANNEL
XCH inp inn vcmi bp bn iref therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 vdda vss vga_analog

* ROTATOR
* The buffer drives the rotator in place of the channel's 2 pF loads.
XROT bp bn outp outn phase0 phase1 phase2 phase3 trim0 trim1 trim2 trim3 enable ibias vdda vss vga_rotator

* ESTIMATED WIRING
* buffer outputs to the rotator
XWBP bp vss cparasitic c=30f
XWBN bn vss cparasitic c=30f
.ends vga_slice_channel

* vga_slice
.subckt vga_slice inp0 inn0 vcmi0 outp0 outn0 inp1 inn1 vcmi1 outp1 outn1
+ inp2 inn2 vcmi2 outp2 outn2 inp3 inn3 vcmi3 outp3 outn3 iref
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ phase0_0 phase0_1 phase0_2 phase0_3 phase1_0 phase1_1 phase1_2 phase1_3
+ phase2_0 phase2_1 phase2_2 phase2_3 phase3_0 phase3_1 phase3_2 phase3_3
+ enable0 enable1 enable2 enable3 trim0 trim1 trim2 trim3 vdda vss
* BIAS COPIES
XBIAS iref iref0 iref1 iref2 iref3 ibias0 ibias1 ibias2 ibias3 vdda vss vga_slice_bias

* CHANNELS
* The four channels share the thermometer code and the trim, so their gains ramp together.
XC0 inp0 inn0 vcmi0 outp0 outn0 iref0 ibias0 therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ phase0_0 phase0_1 phase0_2 phase0_3 trim0 trim1 trim2 trim3 enable0 vdda vss vga_slice_channel
XC1 inp1 inn1 vcmi1 outp1 outn1 iref1 ibias1 therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ phase1_0 phase1_1 phase1_2 phase1_3 trim0 trim1 trim2 trim3 enable1 vdda vss vga_slice_channel
XC2 inp2 inn2 vcmi2 outp2 outn2 iref2 ibias2 therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ phase2_0 phase2_1 phase2_2 phase2_3 trim0 trim1 trim2 trim3 enable2 vdda vss vga_slice_channel
XC3 inp3 inn3 vcmi3 outp3 outn3 iref3 ibias3 therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ phase3_0 phase3_1 phase3_2 phase3_3 trim0 trim1 trim2 trim3 enable3 vdda vss vga_slice_channel

* ESTIMATED WIRING
* the therm lines run across the four channels
XWT0 therm0 vss cparasitic c=120f
XWT1 therm1 vss cparasitic c=120f
XWT2 therm2 vss cparasitic c=120f
XWT3 therm3 vss cparasitic c=120f
XWT4 therm4 vss cparasitic c=120f
XWT5 therm5 vss cparasitic c=120f
XWT6 therm6 vss cparasitic c=120f
XWT7 therm7 vss cparasitic c=120f
.ends vga_slice
