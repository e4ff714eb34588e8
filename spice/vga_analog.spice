* vga_analog
.subckt vga_analog inp inn vcmi outp outn iref therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 vdda vss
* BIAS
XBIAS iref vbn vbc vbp vcmi vocm vdrv vdda vss vga_bias

* CORE
* The tails' upper devices are held on from vdda and pass the tail current with a few mV of drop.
* The 0.15 V that they took as cascodes goes to the PMOS loads and the quad switches. The loads'
* output conductance at the signal peak had set HD3 near 48 dB.
XCORE inp inn sp sn vdrv s0 s1 s2 s3 s4 s5 s6 s7 x0 x1 x2 x3 x4 x5 x6 x7 vbn vdda vss vga_core

* DRIVERS
XDRV0 therm0 s0 x0 vdrv vss vga_driver
XDRV1 therm1 s1 x1 vdrv vss vga_driver
XDRV2 therm2 s2 x2 vdrv vss vga_driver
XDRV3 therm3 s3 x3 vdrv vss vga_driver
XDRV4 therm4 s4 x4 vdrv vss vga_driver
XDRV5 therm5 s5 x5 vdrv vss vga_driver
XDRV6 therm6 s6 x6 vdrv vss vga_driver
XDRV7 therm7 s7 x7 vdrv vss vga_driver

* LOAD AND CMFB
XLOAD sp sn cmsense cmsense vbp vocm vbn vdda vss vga_load

* BUFFER
XBUF sp sn outp outn vbn vbc vdda vss vga_buffer

* ESTIMATED WIRING
* vdrv from the bias to the drivers and the core
XWDRV vdrv vss cparasitic c=100f
.ends vga_analog
