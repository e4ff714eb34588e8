* vga_rot_coupling
.subckt vga_rot_coupling inp inn gp gn wp wn vref enb vss
* 1.18 pF with 1.2 MOhm, about 1.4 us, for 3 to 4 nV/rtHz a side at 5 MHz. The bottom plate faces
* the gate, so its own parasitic loads the driver input and not the lattice.
XCP inp gp cap_cmim w=28u l=28u
XCN inn gn cap_cmim w=28u l=28u
* The resistors' body terminal goes to the driver output (wp, wn), which follows the gate, so
* their distributed capacitance does not divide the signal. With it on vss the rotator lost 3.6 dB.
XRP gp vref wp rppd w=0.5u l=2363u
XRN gn vref wn rppd w=0.5u l=2363u
* shorts the resistors while en is low, so the gates start at vref
XSP gp enb vref vss sg13_lv_nmos w=0.5u l=0.13u
XSN gn enb vref vss sg13_lv_nmos w=0.5u l=0.13u
.ends vga_rot_coupling
