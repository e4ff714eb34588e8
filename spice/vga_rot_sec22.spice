* vga_rot_sec22
.subckt vga_rot_sec22 dp dn outp outn sela selb trim0b trim1b trim2b trim3b vdda vss
* LATTICE A
* 15 kOhm. The a paths carry most of the rotator's noise, so they take the lower R, and
* 10 kOhm raised the drivers' peak current from 32 to 41 uA.
XRap dp ap vss rppd w=1u l=58.1u
XRan dn an vss rppd w=1u l=58.1u
* Cross capacitors of 1.696 pF at the nominal trim code 8, wRC = tan(39.375) corrected for the
* output load at typical. The fixed part is 0.728 of that and the trim bits add 0.034, 0.068,
* 0.136 and 0.272, each through a PMOS switch on the driver side whose width follows its capacitor.
XCap ap dn cap_cmim w=28.63u l=28.63u
XCap0 ap ap0 cap_cmim w=6.15u l=6.15u
XTap0 ap0 trim0b dn vdda sg13_lv_pmos w=1.7u l=0.13u
XCap1 ap ap1 cap_cmim w=8.71u l=8.71u
XTap1 ap1 trim1b dn vdda sg13_lv_pmos w=3.5u l=0.13u
XCap2 ap ap2 cap_cmim w=12.35u l=12.35u
XTap2 ap2 trim2b dn vdda sg13_lv_pmos w=6.9u l=0.13u
XCap3 ap ap3 cap_cmim w=17.48u l=17.48u
XTap3 ap3 trim3b dn vdda sg13_lv_pmos w=13.8u l=0.13u
XCan an dp cap_cmim w=28.63u l=28.63u
XCan0 an an0 cap_cmim w=6.15u l=6.15u
XTan0 an0 trim0b dp vdda sg13_lv_pmos w=1.7u l=0.13u
XCan1 an an1 cap_cmim w=8.71u l=8.71u
XTan1 an1 trim1b dp vdda sg13_lv_pmos w=3.5u l=0.13u
XCan2 an an2 cap_cmim w=12.35u l=12.35u
XTan2 an2 trim2b dp vdda sg13_lv_pmos w=6.9u l=0.13u
XCan3 an an3 cap_cmim w=17.48u l=17.48u
XTan3 an3 trim3b dp vdda sg13_lv_pmos w=13.8u l=0.13u
* Load that gives the a path the b path's share of the common output load (R times C_L), so the
* two paths lose the same gain. MIM, so it tracks the cross capacitors.
XLap ap vss cap_cmim w=4.78u l=4.78u
XLan an vss cap_cmim w=4.78u l=4.78u

* LATTICE B
* 20 kOhm, the top of the range, which keeps these capacitors inside the area budget
XRbp dp bp vss rppd w=1u l=77.57u
XRbn dn bn vss rppd w=1u l=77.57u
* Cross capacitors of 1.915 pF at the nominal trim code 8, wRC = tan(50.625) corrected for the
* output load at typical. The fixed part is 0.728 of that and the trim bits add 0.034, 0.068,
* 0.136 and 0.272, each through a PMOS switch on the driver side whose width follows its capacitor.
XCbp bp dn cap_cmim w=30.43u l=30.43u
XCbp0 bp bp0 cap_cmim w=6.53u l=6.53u
XTbp0 bp0 trim0b dn vdda sg13_lv_pmos w=2.0u l=0.13u
XCbp1 bp bp1 cap_cmim w=9.26u l=9.26u
XTbp1 bp1 trim1b dn vdda sg13_lv_pmos w=3.9u l=0.13u
XCbp2 bp bp2 cap_cmim w=13.12u l=13.12u
XTbp2 bp2 trim2b dn vdda sg13_lv_pmos w=7.8u l=0.13u
XCbp3 bp bp3 cap_cmim w=18.58u l=18.58u
XTbp3 bp3 trim3b dn vdda sg13_lv_pmos w=15.6u l=0.13u
XCbn bn dp cap_cmim w=30.43u l=30.43u
XCbn0 bn bn0 cap_cmim w=6.53u l=6.53u
XTbn0 bn0 trim0b dp vdda sg13_lv_pmos w=2.0u l=0.13u
XCbn1 bn bn1 cap_cmim w=9.26u l=9.26u
XTbn1 bn1 trim1b dp vdda sg13_lv_pmos w=3.9u l=0.13u
XCbn2 bn bn2 cap_cmim w=13.12u l=13.12u
XTbn2 bn2 trim2b dp vdda sg13_lv_pmos w=7.8u l=0.13u
XCbn3 bn bn3 cap_cmim w=18.58u l=18.58u
XTbn3 bn3 trim3b dp vdda sg13_lv_pmos w=15.6u l=0.13u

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
.ends vga_rot_sec22
