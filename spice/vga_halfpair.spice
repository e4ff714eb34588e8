* vga_halfpair
.subckt vga_halfpair inp inn da db vbn vbc vss
* INPUT PAIR
* 40/1 at 25 uA per side sits near weak inversion, gm about 0.5 mS, area for 0.6 mV sigma
XM1 da inp s1 vss sg13_lv_nmos w=40u l=1u ng=4
XM2 db inn s2 vss sg13_lv_nmos w=40u l=1u ng=4

* DEGENERATION
* 3.2 kOhm per side sets gm*Rs near 1.6, drop 80 mV at 25 uA
XR1 s1 tail vss rppd w=1u l=12u
XR2 s2 tail vss rppd w=1u l=12u

* CASCODED TAIL
* 50 uA, five reference units, 80 um2 so tail mismatch stays small at code 1
XMC tail vbc tc vss sg13_lv_nmos w=40u l=1u ng=4
XMT tc vbn vss vss sg13_lv_nmos w=40u l=2u ng=4
.ends vga_halfpair
