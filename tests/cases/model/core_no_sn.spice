* vga_core
.subckt vga_core inp inn sp sn vss
C0 sp vss 150f
C4 inp vss 100f
.ends
