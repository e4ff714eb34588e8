* vga_load
.subckt vga_load sp sn cmsense cmin vbp vocm vbn vdda vss
* FIXED LOADS
* 360 uA per side, 36 reference units. 720/1 in 10 um fingers keeps Vdsat near 0.15 V.
XMFP sp vbp vdda vdda sg13_lv_pmos w=720u l=1u ng=72
XMFN sn vbp vdda vdda sg13_lv_pmos w=720u l=1u ng=72

* CONTROLLED LOADS
* the rest of the tail current, about 45 uA per side, gate from the CMFB amplifier
* 100/1 runs it below the fixed loads' density, so its Vdsat is no larger than theirs.
XMCP sp vctl vdda vdda sg13_lv_pmos w=100u l=1u ng=10
XMCN sn vctl vdda vdda sg13_lv_pmos w=100u l=1u ng=10

* DIFFERENTIAL LOAD RESISTOR
* split at its midpoint, which senses the common mode and carries no common-mode current
* 28 um halves put the top-code gain at 18.07 dB at tt
XRLP sp cmsense vss rppd w=2u l=28u
XRLN cmsense sn vss rppd w=2u l=28u

* CMFB AMPLIFIER
* 1 uA per side. The inputs sit near 0.9 V, so the input devices are long (Vgs about 0.45 V)
* and the mirror is wide (Vsg near threshold), which keeps both saturated at 1.14 V. With
* 30 kOhm degeneration the gm is near 9 uS.
XMA1 oa1 cmin oas1 vss sg13_lv_nmos w=1u l=4u
XMA2 vctl vocm oas2 vss sg13_lv_nmos w=1u l=4u
XRA1 oas1 oatail vss rppd w=0.5u l=57u
XRA2 oas2 oatail vss rppd w=0.5u l=57u
XMAT oatail vbn vss vss sg13_lv_nmos w=8u l=2u
XMAP1 oa1 oa1 vdda vdda sg13_lv_pmos w=10u l=1u
XMAP2 vctl oa1 vdda vdda sg13_lv_pmos w=10u l=1u

* COMPENSATION
* about 5 pF on the amplifier output, the dominant pole of the loop
* Half of it returns to vss, so vctl rises with the supply ramp to about half of vdda, near its
* operating level, and the loop has little to slew at start-up.
* The series rppd (about 31 kOhm) puts a zero near 1 MHz, where the summing nodes' common-mode
* impedance starts to fall.
XRZ vctl nz vss rppd w=0.5u l=60u
XCC1 nz vdda cap_cmim w=40u l=40u
XCC2 nz vss cap_cmim w=40u l=40u
.ends vga_load
