* ROTATOR
.include $ROOT/spice/vga_rotator.spice
XDUT inp inn outp outn ph0 ph1 ph2 ph3 trim0 trim1 trim2 trim3 en ibias vdda 0 vga_rotator

* ADC SAMPLING CAPACITORS
Cop outp 0 2p
Con outn 0 2p

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* REFERENCE CURRENT
Ibias vdda ibias 10u

* DIFFERENTIAL SOURCE
* the channel's output level, 0.45 V common mode and 0.4 Vpp differential at full scale
.param vcm=0.45
Vsp inp 0 dc {vcm} ac 0.5 sin({vcm} {vpeak / 2} 5meg)
Vsn inn 0 dc {vcm} ac -0.5 sin({vcm} {-vpeak / 2} 5meg)

* LOGIC INPUTS
* Each bit is a DC level through a kit inverter, so the rotator's switch drivers see real levels.
* The sources hold the complement, which the control loops change with alter. The trim code comes from
* the corner's parameter trim.
Vp0 c0 0 {vdd}
Vp1 c1 0 {vdd}
Vp2 c2 0 {vdd}
Vp3 c3 0 {vdd}
Vt0 ct0 0 {(trim % 2 > 0) ? 0 : vdd}
Vt1 ct1 0 {(floor(trim / 2) % 2 > 0) ? 0 : vdd}
Vt2 ct2 0 {(floor(trim / 4) % 2 > 0) ? 0 : vdd}
Vt3 ct3 0 {(floor(trim / 8) % 2 > 0) ? 0 : vdd}
Ven cen 0 0
XI0 ph0 c0 vddd 0 sg13g2_inv_1
XI1 ph1 c1 vddd 0 sg13g2_inv_1
XI2 ph2 c2 vddd 0 sg13g2_inv_1
XI3 ph3 c3 vddd 0 sg13g2_inv_1
XIT0 trim0 ct0 vddd 0 sg13g2_inv_1
XIT1 trim1 ct1 vddd 0 sg13g2_inv_1
XIT2 trim2 ct2 vddd 0 sg13g2_inv_1
XIT3 trim3 ct3 vddd 0 sg13g2_inv_1
XIE en cen vddd 0 sg13g2_inv_1
