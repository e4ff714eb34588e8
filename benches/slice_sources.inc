* SUPPLIES
* The slice's vdda, vddd and vss reach the sources through lsupply and rsupply each, shared by the four
* channels. The defaults are negligible, and the crosstalk bench sets 1 nH and 0.5 Ohm.
.param lsupply=1p rsupply=1m
Vdda vdda_source 0 {vdd}
Ldda vdda_source vdda_l {lsupply}
Rdda vdda_l vdda {rsupply}
Vddd vddd_source 0 {vdd}
Lddd vddd_source vddd_l {lsupply}
Rddd vddd_l vddd {rsupply}
Lss vss vss_l {lsupply}
Rss vss_l 0 {rsupply}

* REFERENCE CURRENT
Iref vdda iref 10u
Rref vdda iref 10meg

* STATIC CODE
* each therm bit from a DC level through a kit inverter, as in the channel's benches
Vc0 c0 0 {(code > 0) ? 0 : vdd}
Vc1 c1 0 {(code > 1) ? 0 : vdd}
Vc2 c2 0 {(code > 2) ? 0 : vdd}
Vc3 c3 0 {(code > 3) ? 0 : vdd}
Vc4 c4 0 {(code > 4) ? 0 : vdd}
Vc5 c5 0 {(code > 5) ? 0 : vdd}
Vc6 c6 0 {(code > 6) ? 0 : vdd}
Vc7 c7 0 {(code > 7) ? 0 : vdd}
XI0 therm0 c0 vddd 0 sg13g2_inv_1
XI1 therm1 c1 vddd 0 sg13g2_inv_1
XI2 therm2 c2 vddd 0 sg13g2_inv_1
XI3 therm3 c3 vddd 0 sg13g2_inv_1
XI4 therm4 c4 vddd 0 sg13g2_inv_1
XI5 therm5 c5 vddd 0 sg13g2_inv_1
XI6 therm6 c6 vddd 0 sg13g2_inv_1
XI7 therm7 c7 vddd 0 sg13g2_inv_1

* TRIM
* the code from the corner's parameter trim
Vt0 t0 0 {(floor(trim / 1) - 2 * floor(trim / 2)) > 0.5 ? 0 : vdd}
XIT0 trim0 t0 vddd 0 sg13g2_inv_1
Vt1 t1 0 {(floor(trim / 2) - 2 * floor(trim / 4)) > 0.5 ? 0 : vdd}
XIT1 trim1 t1 vddd 0 sg13g2_inv_1
Vt2 t2 0 {(floor(trim / 4) - 2 * floor(trim / 8)) > 0.5 ? 0 : vdd}
XIT2 trim2 t2 vddd 0 sg13g2_inv_1
Vt3 t3 0 {(floor(trim / 8) - 2 * floor(trim / 16)) > 0.5 ? 0 : vdd}
XIT3 trim3 t3 vddd 0 sg13g2_inv_1

* CHANNEL INPUTS
* Each channel sees 1 kOhm differential with its common mode copied from its own vcmi, which carries 2 pF.
* ac_k and vpeak_k set the AC and sine drive of channel k, so a bench can drive one channel alone.
.param ac_0=1 ac_1=0 ac_2=0 ac_3=0 vpeak_0=0 vpeak_1=0 vpeak_2=0 vpeak_3=0
Cvcmi0 vcmi0 0 2p
Ecm0 cm0 0 vcmi0 0 1
Vsp0 sp0 cm0 dc 0 ac {ac_0 / 2} sin(0 {vpeak_0 / 2} 5meg)
Vsn0 sn0 cm0 dc 0 ac {-ac_0 / 2} sin(0 {-vpeak_0 / 2} 5meg)
Rsp0 sp0 inp0 500 noisy=0
Rsn0 sn0 inn0 500 noisy=0

* PHASE STATES AND ENABLES
* state_k is channel k's rotator state, 0 to 15, each bit from a DC level through a kit inverter
.param state_0=0 state_1=0 state_2=0 state_3=0
Vp0_0 p0_0 0 {(floor(state_0 / 1) - 2 * floor(state_0 / 2)) > 0.5 ? 0 : vdd}
Vp0_1 p0_1 0 {(floor(state_0 / 2) - 2 * floor(state_0 / 4)) > 0.5 ? 0 : vdd}
Vp0_2 p0_2 0 {(floor(state_0 / 4) - 2 * floor(state_0 / 8)) > 0.5 ? 0 : vdd}
Vp0_3 p0_3 0 {(floor(state_0 / 8) - 2 * floor(state_0 / 16)) > 0.5 ? 0 : vdd}
XIP0_0 phase0_0 p0_0 vddd 0 sg13g2_inv_1
XIP0_1 phase0_1 p0_1 vddd 0 sg13g2_inv_1
XIP0_2 phase0_2 p0_2 vddd 0 sg13g2_inv_1
XIP0_3 phase0_3 p0_3 vddd 0 sg13g2_inv_1
Ven0 enable0 0 {vdd}
