* vga_rot_driver
.subckt vga_rot_driver inp inn outp outn vbp vbn vbna vbpa vdda vss
* The follower device's drain goes to the gate of the pull-down and, through the floating pair, to
* the gate of the pull-up, so both output devices are driven and the stage works in class AB. As a
* plain flipped follower with a fixed pull-up it gave HD3 near 53 dB into the 22.5 degree section.

* P SIDE
* follower, 40 uA near weak inversion for about 0.8 mS, n-well on its own source so the gain stays near one
XMFP xp inp outp outp sg13_lv_pmos w=32u l=0.3u ng=4
* pull-up, 60 uA at rest, six units of the bias stack's replica
XMTP outp yp vdda vdda sg13_lv_pmos w=96u l=0.5u ng=24
* pull-down, 20 uA at rest, two units of the replica, so the follower's 40 uA closes the balance
XMRP outp xp vss vss sg13_lv_nmos w=6u l=0.5u ng=2
* 11 uA into the floating pair, one copy of the PMOS master
XMCP yp vbp vdda vdda sg13_lv_pmos w=16u l=1u ng=4
* floating pair, half the stack's density each, so the output devices rest at their replica currents
XMBP xp vbpa yp yp sg13_lv_pmos w=8u l=0.5u ng=2
XMAP yp vbna xp vss sg13_lv_nmos w=1u l=0.5u
* 55 uA sink, five units at low overdrive so it stays saturated at the bottom of the swing on xp
XMSP xp vbn vss vss sg13_lv_nmos w=20u l=2u ng=5
* Miller capacitor on the pull-up gate, about 220 fF. At 38 fF the common-mode loop had 3 degrees
* of margin at slow_cold, and every driver oscillated near 240 MHz in the states with the 90 degree
* section's b path. The common mode sees almost none of the lattices' load, so it sets the size.
XCMP yp outp cap_cmim w=12u l=12u

* N SIDE
XMFN xn inn outn outn sg13_lv_pmos w=32u l=0.3u ng=4
XMTN outn yn vdda vdda sg13_lv_pmos w=96u l=0.5u ng=24
XMRN outn xn vss vss sg13_lv_nmos w=6u l=0.5u ng=2
XMCN yn vbp vdda vdda sg13_lv_pmos w=16u l=1u ng=4
XMBN xn vbpa yn yn sg13_lv_pmos w=8u l=0.5u ng=2
XMAN yn vbna xn vss sg13_lv_nmos w=1u l=0.5u
XMSN xn vbn vss vss sg13_lv_nmos w=20u l=2u ng=5
XCMN yn outn cap_cmim w=12u l=12u
.ends vga_rot_driver
