* vga_rot_sec45
.subckt vga_rot_sec45 dp dn outp outn sela selb trim0b trim1b trim2b trim3b vdda vss
* LATTICE A
* 15 kOhm. The a paths carry most of the rotator's noise, so they take the lower R, and
* 10 kOhm raised the drivers' peak current from 32 to 41 uA.
XRap dp ap vss rppd w=1u l=58.1u
XRan dn an vss rppd w=1u l=58.1u
* Cross capacitors of 1.369 pF at the nominal trim code 8, wRC = tan(33.75) corrected for the
* output load at typical. The fixed part is 0.728 of that and the trim bits add 0.034, 0.068,
* 0.136 and 0.272, each through a PMOS switch on the driver side whose width follows its capacitor.
XCap ap dn cap_cmim w=25.72u l=25.72u
XCap0 ap ap0 cap_cmim w=5.52u l=5.52u
XTap0 ap0 trim0b dn vdda sg13_lv_pmos w=1.4u l=0.13u
XCap1 ap ap1 cap_cmim w=7.82u l=7.82u
XTap1 ap1 trim1b dn vdda sg13_lv_pmos w=2.8u l=0.13u
XCap2 ap ap2 cap_cmim w=11.09u l=11.09u
XTap2 ap2 trim2b dn vdda sg13_lv_pmos w=5.6u l=0.13u
XCap3 ap ap3 cap_cmim w=15.70u l=15.70u
XTap3 ap3 trim3b dn vdda sg13_lv_pmos w=11.2u l=0.13u
XCan an dp cap_cmim w=25.72u l=25.72u
XCan0 an an0 cap_cmim w=5.52u l=5.52u
XTan0 an0 trim0b dp vdda sg13_lv_pmos w=1.4u l=0.13u
XCan1 an an1 cap_cmim w=7.82u l=7.82u
XTan1 an1 trim1b dp vdda sg13_lv_pmos w=2.8u l=0.13u
XCan2 an an2 cap_cmim w=11.09u l=11.09u
XTan2 an2 trim2b dp vdda sg13_lv_pmos w=5.6u l=0.13u
XCan3 an an3 cap_cmim w=15.70u l=15.70u
XTan3 an3 trim3b dp vdda sg13_lv_pmos w=11.2u l=0.13u
* Load that gives the a path the b path's share of the common output load (R times C_L), so the
* two paths lose the same gain. MIM, so it tracks the cross capacitors.
XLap ap vss cap_cmim w=4.44u l=4.44u
XLan an vss cap_cmim w=4.44u l=4.44u

* LATTICE B
* 20 kOhm, the top of the range, which keeps these capacitors inside the area budget
XRbp dp bp vss rppd w=1u l=77.57u
XRbn dn bn vss rppd w=1u l=77.57u
* Cross capacitors of 2.358 pF at the nominal trim code 8, wRC = tan(56.25) corrected for the
* output load at typical. The fixed part is 0.728 of that and the trim bits add 0.034, 0.068,
* 0.136 and 0.272, each through a PMOS switch on the driver side whose width follows its capacitor.
XCbp bp dn cap_cmim w=33.78u l=33.78u
XCbp0 bp bp0 cap_cmim w=7.26u l=7.26u
XTbp0 bp0 trim0b dn vdda sg13_lv_pmos w=2.4u l=0.13u
XCbp1 bp bp1 cap_cmim w=10.29u l=10.29u
XTbp1 bp1 trim1b dn vdda sg13_lv_pmos w=4.8u l=0.13u
XCbp2 bp bp2 cap_cmim w=14.57u l=14.57u
XTbp2 bp2 trim2b dn vdda sg13_lv_pmos w=9.6u l=0.13u
XCbp3 bp bp3 cap_cmim w=20.63u l=20.63u
XTbp3 bp3 trim3b dn vdda sg13_lv_pmos w=19.2u l=0.13u
XCbn bn dp cap_cmim w=33.78u l=33.78u
XCbn0 bn bn0 cap_cmim w=7.26u l=7.26u
XTbn0 bn0 trim0b dp vdda sg13_lv_pmos w=2.4u l=0.13u
XCbn1 bn bn1 cap_cmim w=10.29u l=10.29u
XTbn1 bn1 trim1b dp vdda sg13_lv_pmos w=4.8u l=0.13u
XCbn2 bn bn2 cap_cmim w=14.57u l=14.57u
XTbn2 bn2 trim2b dp vdda sg13_lv_pmos w=9.6u l=0.13u
XCbn3 bn bn3 cap_cmim w=20.63u l=20.63u
XTbn3 bn3 trim3b dp vdda sg13_lv_pmos w=19.2u l=0.13u

* ESTIMATED WIRING
XWap ap vss cparasitic c=5f
XWan an vss cparasitic c=5f
XWbp bp vss cparasitic c=5f
XWbn bn vss cparasitic c=5f

* SELECT PAIR
* 20 um puts the on resistance near 400 Ohm, 2.6 nV/rtHz a side in series with the next gate.
* A 4 um pair gave 5.9 nV/rtHz.
XSap outp sela ap vdda sg13_lv_pmos w=20u l=0.13u ng=2
XSan outn sela an vdda sg13_lv_pmos w=20u l=0.13u ng=2
XSbp outp selb bp vdda sg13_lv_pmos w=20u l=0.13u ng=2
XSbn outn selb bn vdda sg13_lv_pmos w=20u l=0.13u ng=2
.ends vga_rot_sec45
