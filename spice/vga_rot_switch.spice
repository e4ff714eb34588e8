* vga_rot_switch
.subckt vga_rot_switch in out outb vdda vss
* Two inverters give the switch gates both polarities. The loads are static gates, so minimum
* devices are enough.
XP1 outb in vdda vdda sg13_lv_pmos w=1u l=0.13u
XN1 outb in vss vss sg13_lv_nmos w=0.5u l=0.13u
XP2 out outb vdda vdda sg13_lv_pmos w=1u l=0.13u
XN2 out outb vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends vga_rot_switch
