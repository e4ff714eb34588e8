* vga_core
.subckt vga_core inp inn sp sn vdrv s0 s1 s2 s3 s4 s5 s6 s7 x0 x1 x2 x3 x4 x5 x6 x7 vbn vbc
+ vss
X0 a_120_40# vdrv a_88_40# vss sg13_lv_nmos w=80u l=1u ng=8
X1 sn s0 a_120_40# vss sg13_lv_nmos w=80u l=1u ng=8
C0 sp vss 260.4f
C1 sp a_120_40# 259.6f
C2 vss sn
+ 5.2e-13
C3 sp sn C=60f
C4 inp vss 100f
.ends
