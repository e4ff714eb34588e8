* vga_rotator
.subckt vga_rotator inp inn outp outn ph0 ph1 ph2 ph3 trim0 trim1 trim2 trim3 en ibias vdda vss
* Nominal trim code 8 (trim3..trim0 = 1000). State k = 8 ph3 + 4 ph2 + 2 ph1 + ph0 lags state 0 by
* 22.5 k degrees at 5 MHz. The outputs sit near 0.88 V at tt.

* BIAS
XBIAS ibias vbp vbna vbpa vref vdda vss vga_rot_bias

* SWITCH DRIVERS
* A section's a path is selected by a low bit, its PMOS pair then sees sel low.
XW0 ph0 sel0 sel0b vdda vss vga_rot_switch
XW1 ph1 sel1 sel1b vdda vss vga_rot_switch
XW2 ph2 sel2 sel2b vdda vss vga_rot_switch
XW3 ph3 flip flipb vdda vss vga_rot_switch
XWT0 trim0 trim0s trim0b vdda vss vga_rot_switch
XWT1 trim1 trim1s trim1b vdda vss vga_rot_switch
XWT2 trim2 trim2s trim2b vdda vss vga_rot_switch
XWT3 trim3 trim3s trim3b vdda vss vga_rot_switch
XWE en ens enb vdda vss vga_rot_switch

* 180 DEGREES
XFLIP inp inn fp fn flipb flip vss vga_rot_flip

* 90 DEGREES
XC1 fp fn g1p g1n d1p d1n vref enb vss vga_rot_coupling
XD1 g1p g1n d1p d1n vbp ibias vbna vbpa vdda vss vga_rot_driver
XS1 d1p d1n s1p s1n sel2 sel2b trim0b trim1b trim2b trim3b vdda vss vga_rot_sec90

* 45 DEGREES
XC2 s1p s1n g2p g2n d2p d2n vref enb vss vga_rot_coupling
XD2 g2p g2n d2p d2n vbp ibias vbna vbpa vdda vss vga_rot_driver
XS2 d2p d2n s2p s2n sel1 sel1b trim0b trim1b trim2b trim3b vdda vss vga_rot_sec45

* 22.5 DEGREES
XC3 s2p s2n g3p g3n d3p d3n vref enb vss vga_rot_coupling
XD3 g3p g3n d3p d3n vbp ibias vbna vbpa vdda vss vga_rot_driver
XS3 d3p d3n s3p s3n sel0 sel0b trim0b trim1b trim2b trim3b vdda vss vga_rot_sec22

* OUTPUT STAGE
XC4 s3p s3n g4p g4n o4p o4n vref enb vss vga_rot_coupling
XOUT g4p g4n outp outn o4p o4n vbp ibias vbna vbpa vdda vss vga_rot_output

* ESTIMATED WIRING
* from each select pair to its coupling capacitor
XWS1P s1p vss cparasitic c=10f
XWS1N s1n vss cparasitic c=10f
XWS2P s2p vss cparasitic c=10f
XWS2N s2n vss cparasitic c=10f
XWS3P s3p vss cparasitic c=10f
XWS3N s3n vss cparasitic c=10f
* driver and output-stage gates
XWG1P g1p vss cparasitic c=5f
XWG1N g1n vss cparasitic c=5f
XWG2P g2p vss cparasitic c=5f
XWG2N g2n vss cparasitic c=5f
XWG3P g3p vss cparasitic c=5f
XWG3N g3n vss cparasitic c=5f
XWG4P g4p vss cparasitic c=5f
XWG4N g4n vss cparasitic c=5f
.ends vga_rotator
