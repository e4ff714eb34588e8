* vga_rot_driver
.subckt vga_rot_driver inp inn outp outn vbp vbn vbna vbpa vdda vss
* The follower device's drain goes to the gate of the pull-down and, through the floating pair, to
* the gate of the pull-up, so both output devices are driven and the stage works in class AB. As a
* plain flipped follower with a fixed pull-up it gave HD3 near 53 dB into the 22.5 degree section.

* P SIDE
* follower, 40 uA near weak inversion for about 0.8 mS, n-well on its own source so the gain stays near one
XMFP xp inp outp outp sg13_lv_pmos w=32u l=0.3u ng=4
* pull-up, 60 uA at rest, six units of the bias stack's replica
XMTP outp yp vdda vdda sg13_lv_pmos w=24u l=0.5u ng=6
* pull-down, 20 uA at rest, two units of the replica, so the follower's 40 uA closes the balance
XMRP outp xp vss vss sg13_lv_nmos w=6u l=0.5u ng=2
* 11 uA into the floating pair, one copy of the PMOS master
XMCP yp vbp vdda vdda sg13_lv_pmos w=16u l=1u ng=4
* floating pair, half the stack's density each, so the output devices rest at their replica currents
XMBP xp vbpa yp yp sg13_lv_pmos w=2u l=0.5u
XMAP yp vbna xp vss sg13_lv_nmos w=1u l=0.5u
* 55 uA sink, five units at low overdrive so it stays saturated at the bottom of the swing on xp
XMSP xp vbn vss vss sg13_lv_nmos w=20u l=2u ng=5
* Miller capacitor on the pull-up gate. Without it both sides rang together near 380 MHz in a
* transient with a 0.1 ns step while the AC response showed only 2.7 dB of peaking.
XCMP yp outp cap_cmim w=5u l=5u

* N SIDE
XMFN xn inn outn outn sg13_lv_pmos w=32u l=0.3u ng=4
XMTN outn yn vdda vdda sg13_lv_pmos w=24u l=0.5u ng=6
XMRN outn xn vss vss sg13_lv_nmos w=6u l=0.5u ng=2
XMCN yn vbp vdda vdda sg13_lv_pmos w=16u l=1u ng=4
XMBN xn vbpa yn yn sg13_lv_pmos w=2u l=0.5u
XMAN yn vbna xn vss sg13_lv_nmos w=1u l=0.5u
XMSN xn vbn vss vss sg13_lv_nmos w=20u l=2u ng=5
XCMN yn outn cap_cmim w=5u l=5u
.ends vga_rot_driver
