* vga_driver
.subckt vga_driver therm s x vdrv vss
* Both inverters have a strong pull-up and a weak pull-down. Rising edges are fast and
* the second stage trips high, so the gate that turns on rises before the other falls.

* THERM TO X
XP1 x therm vdrv vdrv sg13_lv_pmos w=4u l=0.13u
XN1 x therm vss vss sg13_lv_nmos w=0.6u l=0.13u

* X TO S
XP2 s x vdrv vdrv sg13_lv_pmos w=4u l=0.13u
XN2 s x vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends vga_driver
