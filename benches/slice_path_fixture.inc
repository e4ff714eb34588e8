* SLICE HIERARCHY
.include $ROOT/spice/vga_cell.spice
.include $ROOT/spice/vga_core.spice
.include $ROOT/spice/vga_analog.spice
.include $ROOT/spice/vga_rotator.spice
.include $ROOT/spice/vga_slice.spice

.include $ROOT/benches/slice_sources.inc

* CHANNEL 0 OF THE SLICE
* The slice's bias with channel 0's path alone. The other channels add nothing to its static gain, phase
* or noise, and each of them would quadruple the time of every operating point.
XBIAS iref iref0 iref1 iref2 iref3 ibias0 ibias1 ibias2 ibias3 vdda vss vga_slice_bias
XDUT inp0 inn0 vcmi0 outp0 outn0 iref0 ibias0 therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ phase0_0 phase0_1 phase0_2 phase0_3 trim0 trim1 trim2 trim3 enable0 vdda vss vga_slice_channel

* ADC SAMPLING CAPACITORS
Cop0 outp0 0 2p
Con0 outn0 0 2p
