* SLICE HIERARCHY
.include $ROOT/spice/vga_cell.spice
.include $ROOT/spice/vga_core.spice
.include $ROOT/spice/vga_analog.spice
.include $ROOT/spice/vga_rotator.spice
.include $ROOT/spice/vga_slice.spice

.include $ROOT/benches/slice_sources.inc

* CHANNELS 1 TO 3
Cvcmi1 vcmi1 0 2p
Ecm1 cm1 0 vcmi1 0 1
Vsp1 sp1 cm1 dc 0 ac {ac_1 / 2} sin(0 {vpeak_1 / 2} 5meg)
Vsn1 sn1 cm1 dc 0 ac {-ac_1 / 2} sin(0 {-vpeak_1 / 2} 5meg)
Rsp1 sp1 inp1 500 noisy=0
Rsn1 sn1 inn1 500 noisy=0
Cvcmi2 vcmi2 0 2p
Ecm2 cm2 0 vcmi2 0 1
Vsp2 sp2 cm2 dc 0 ac {ac_2 / 2} sin(0 {vpeak_2 / 2} 5meg)
Vsn2 sn2 cm2 dc 0 ac {-ac_2 / 2} sin(0 {-vpeak_2 / 2} 5meg)
Rsp2 sp2 inp2 500 noisy=0
Rsn2 sn2 inn2 500 noisy=0
Cvcmi3 vcmi3 0 2p
Ecm3 cm3 0 vcmi3 0 1
Vsp3 sp3 cm3 dc 0 ac {ac_3 / 2} sin(0 {vpeak_3 / 2} 5meg)
Vsn3 sn3 cm3 dc 0 ac {-ac_3 / 2} sin(0 {-vpeak_3 / 2} 5meg)
Rsp3 sp3 inp3 500 noisy=0
Rsn3 sn3 inn3 500 noisy=0
Vp1_0 p1_0 0 {(floor(state_1 / 1) - 2 * floor(state_1 / 2)) > 0.5 ? 0 : vdd}
Vp1_1 p1_1 0 {(floor(state_1 / 2) - 2 * floor(state_1 / 4)) > 0.5 ? 0 : vdd}
Vp1_2 p1_2 0 {(floor(state_1 / 4) - 2 * floor(state_1 / 8)) > 0.5 ? 0 : vdd}
Vp1_3 p1_3 0 {(floor(state_1 / 8) - 2 * floor(state_1 / 16)) > 0.5 ? 0 : vdd}
XIP1_0 phase1_0 p1_0 vddd 0 sg13g2_inv_1
XIP1_1 phase1_1 p1_1 vddd 0 sg13g2_inv_1
XIP1_2 phase1_2 p1_2 vddd 0 sg13g2_inv_1
XIP1_3 phase1_3 p1_3 vddd 0 sg13g2_inv_1
Ven1 enable1 0 {vdd}
Vp2_0 p2_0 0 {(floor(state_2 / 1) - 2 * floor(state_2 / 2)) > 0.5 ? 0 : vdd}
Vp2_1 p2_1 0 {(floor(state_2 / 2) - 2 * floor(state_2 / 4)) > 0.5 ? 0 : vdd}
Vp2_2 p2_2 0 {(floor(state_2 / 4) - 2 * floor(state_2 / 8)) > 0.5 ? 0 : vdd}
Vp2_3 p2_3 0 {(floor(state_2 / 8) - 2 * floor(state_2 / 16)) > 0.5 ? 0 : vdd}
XIP2_0 phase2_0 p2_0 vddd 0 sg13g2_inv_1
XIP2_1 phase2_1 p2_1 vddd 0 sg13g2_inv_1
XIP2_2 phase2_2 p2_2 vddd 0 sg13g2_inv_1
XIP2_3 phase2_3 p2_3 vddd 0 sg13g2_inv_1
Ven2 enable2 0 {vdd}
Vp3_0 p3_0 0 {(floor(state_3 / 1) - 2 * floor(state_3 / 2)) > 0.5 ? 0 : vdd}
Vp3_1 p3_1 0 {(floor(state_3 / 2) - 2 * floor(state_3 / 4)) > 0.5 ? 0 : vdd}
Vp3_2 p3_2 0 {(floor(state_3 / 4) - 2 * floor(state_3 / 8)) > 0.5 ? 0 : vdd}
Vp3_3 p3_3 0 {(floor(state_3 / 8) - 2 * floor(state_3 / 16)) > 0.5 ? 0 : vdd}
XIP3_0 phase3_0 p3_0 vddd 0 sg13g2_inv_1
XIP3_1 phase3_1 p3_1 vddd 0 sg13g2_inv_1
XIP3_2 phase3_2 p3_2 vddd 0 sg13g2_inv_1
XIP3_3 phase3_3 p3_3 vddd 0 sg13g2_inv_1
Ven3 enable3 0 {vdd}

* SLICE
XDUT inp0 inn0 vcmi0 outp0 outn0 inp1 inn1 vcmi1 outp1 outn1
+ inp2 inn2 vcmi2 outp2 outn2 inp3 inn3 vcmi3 outp3 outn3 iref
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ phase0_0 phase0_1 phase0_2 phase0_3 phase1_0 phase1_1 phase1_2 phase1_3
+ phase2_0 phase2_1 phase2_2 phase2_3 phase3_0 phase3_1 phase3_2 phase3_3
+ enable0 enable1 enable2 enable3 trim0 trim1 trim2 trim3 vdda vss vga_slice

* ADC SAMPLING CAPACITORS
Cop0 outp0 0 2p
Con0 outn0 0 2p
Cop1 outp1 0 2p
Con1 outn1 0 2p
Cop2 outp2 0 2p
Con2 outn2 0 2p
Cop3 outp3 0 2p
Con3 outn3 0 2p
