* vga_rot_output
.subckt vga_rot_output inp inn outp outn srcp srcn vbp vbn vbna vbpa vdda vss
* The driver's class AB follower with its source taken through a divider, so the stage has a gain
* of about 1.3 and the rotator ends near 0 dB. The divider's middle resistor sits between the two
* sides and carries no common-mode current.

* P SIDE
* devices as in the driver, see vga_rot_driver
XMFP xp inp srcp srcp sg13_lv_pmos w=32u l=0.3u ng=4
XMTP outp yp vdda vdda sg13_lv_pmos w=96u l=0.5u ng=24
XMRP outp xp vss vss sg13_lv_nmos w=6u l=0.5u ng=2
XMCP yp vbp vdda vdda sg13_lv_pmos w=16u l=1u ng=4
XMBP xp vbpa yp yp sg13_lv_pmos w=8u l=0.5u ng=2
XMAP yp vbna xp vss sg13_lv_nmos w=1u l=0.5u
XMSP xp vbn vss vss sg13_lv_nmos w=20u l=2u ng=5
* Miller capacitor, about 390 fF. At 185 fF the loop had 41 degrees of margin near 50 MHz at
* slow_cold, and the rotator peaked 2.9 dB there.
XCMP yp outp cap_cmim w=16u l=16u
* 2 kOhm carries the follower's 40 uA, so the output sits 80 mV above its source
XRFP outp srcp vss rppd w=1u l=7.6u

* N SIDE
XMFN xn inn srcn srcn sg13_lv_pmos w=32u l=0.3u ng=4
XMTN outn yn vdda vdda sg13_lv_pmos w=96u l=0.5u ng=24
XMRN outn xn vss vss sg13_lv_nmos w=6u l=0.5u ng=2
XMCN yn vbp vdda vdda sg13_lv_pmos w=16u l=1u ng=4
XMBN xn vbpa yn yn sg13_lv_pmos w=8u l=0.5u ng=2
XMAN yn vbna xn vss sg13_lv_nmos w=1u l=0.5u
XMSN xn vbn vss vss sg13_lv_nmos w=20u l=2u ng=5
XCMN yn outn cap_cmim w=16u l=16u
XRFN outn srcn vss rppd w=1u l=7.6u

* GAIN SETTING
* 13 kOhm between the sources sets the gain 1 + 2 x 2 / 13
XRG srcp srcn vss rppd w=1u l=50u
.ends vga_rot_output
