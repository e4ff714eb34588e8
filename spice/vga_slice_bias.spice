* vga_slice_bias
.subckt vga_slice_bias iref iref0 iref1 iref2 iref3 ibias0 ibias1 ibias2 ibias3 vdda vss
* INPUT MIRROR
* The slice's 10 uA is copied once into a PMOS master. 4/8 runs in moderate inversion, with its drain
* 0.17 V above the diode's, and gives 10.25 uA at tt. A 40/2 pair in weak inversion gave 13.2 uA, because
* its output drain sat 0.46 V above the diode's, and every channel's currents rose with it.
XMN0 iref iref vss vss sg13_lv_nmos w=4u l=8u
XMN1 pgate iref vss vss sg13_lv_nmos w=4u l=8u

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
