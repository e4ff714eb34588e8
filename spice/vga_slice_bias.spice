* vga_slice_bias
.subckt vga_slice_bias iref iref0 iref1 iref2 iref3 ibias0 ibias1 ibias2 ibias3 vdda vss
* INPUT MIRROR
* the slice's 10 uA into a diode of the channel's reference unit, copied once into a PMOS master
XMN0 iref iref vss vss sg13_lv_nmos w=40u l=2u ng=4
XMN1 pgate iref vss vss sg13_lv_nmos w=40u l=2u ng=4

* PMOS MASTER
* 20/2 stays near weak inversion at 10 uA, so a copy keeps its current with the channel's iref pin
* near 0.8 V at slow_cold and 1.14 V
XMPD pgate pgate vdda vdda sg13_lv_pmos w=20u l=2u ng=2

* CHANNEL COPIES
* Each channel's reference and its rotator's bias come from one group of copies, so the enable
* switch of a later cut can remove both together.
XMC0 iref0 pgate vdda vdda sg13_lv_pmos w=20u l=2u ng=2
XMR0 ibias0 pgate vdda vdda sg13_lv_pmos w=20u l=2u ng=2
XMC1 iref1 pgate vdda vdda sg13_lv_pmos w=20u l=2u ng=2
XMR1 ibias1 pgate vdda vdda sg13_lv_pmos w=20u l=2u ng=2
XMC2 iref2 pgate vdda vdda sg13_lv_pmos w=20u l=2u ng=2
XMR2 ibias2 pgate vdda vdda sg13_lv_pmos w=20u l=2u ng=2
XMC3 iref3 pgate vdda vdda sg13_lv_pmos w=20u l=2u ng=2
XMR3 ibias3 pgate vdda vdda sg13_lv_pmos w=20u l=2u ng=2
.ends vga_slice_bias
