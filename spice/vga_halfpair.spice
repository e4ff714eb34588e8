* vga_halfpair
.subckt vga_halfpair inp inn da db vbn vbc vss
* INPUT PAIR
* 80/1 at 25 uA per side sits in weak inversion, gm about 0.6 mS. The width keeps Vdsat
* near its floor at little cost in gm, and the area keeps the offset low.
XM1 da inp s1 vss sg13_lv_nmos w=80u l=1u ng=8
XM2 db inn s2 vss sg13_lv_nmos w=80u l=1u ng=8

* DEGENERATION
* 3.2 kOhm per side sets gm*Rs near 2, drop 80 mV at 25 uA
XR1 s1 tail vss rppd w=1u l=12u
XR2 s2 tail vss rppd w=1u l=12u

* TAIL
* 50 uA, five reference units. The channel ties XMC's gate to vdda, so it passes the tail
* current with a few mV of drop and XMT's drain sits near the tail tap. XMT is wide enough to
* run near weak inversion, where Vdsat is close to its floor of about 4kT/q, and its 400 um2
* keeps the mismatch small at code 1.
XMC tail vbc tc vss sg13_lv_nmos w=200u l=1u ng=20
XMT tc vbn vss vss sg13_lv_nmos w=200u l=2u ng=20
.ends vga_halfpair
