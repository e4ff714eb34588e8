* vga_rot_bias
.subckt vga_rot_bias ibias vbp vbna vbpa vref vdda vss
* NMOS MASTER
* 4/2 at 10 uA runs at low overdrive, so every copy stays saturated on about 0.3 V
XMB ibias ibias vss vss sg13_lv_nmos w=4u l=2u

* PMOS MASTER
* one NMOS unit into a diode that the pull-up sources of the drivers copy
XMPS vbp ibias vss vss sg13_lv_nmos w=4u l=2u
XMPD vbp vbp vdda vdda sg13_lv_pmos w=16u l=1u ng=4

* CLASS AB STACKS
* Each stack is one output device and one floating-pair device of the drivers, scaled to 10 uA, so
* the drivers' output devices rest at a fixed multiple of the reference whatever the supply.
* vbna: pull-down replica (3/0.5) under the NMOS pair replica (2/0.5)
XMNS vbna vbp vdda vdda sg13_lv_pmos w=16u l=1u ng=4
XMNA vbna vbna nmid vss sg13_lv_nmos w=2u l=0.5u
XMNR nmid nmid vss vss sg13_lv_nmos w=3u l=0.5u
* vbpa: pull-up replica (16/0.5) over the PMOS pair replica (16/0.5), each n-well on its own source.
* Two PMOS at 4/0.5 left vbpa at 63 mV at slow_cold, the sink below them in triode at 5.8 uA, and
* the pull-downs at 7.7 uA. The pull-ups and their replica run at low density to keep vbpa off the rail.
XMPT pmid pmid vdda vdda sg13_lv_pmos w=16u l=0.5u ng=4
XMPB vbpa vbpa pmid pmid sg13_lv_pmos w=16u l=0.5u ng=4
XMPK vbpa ibias vss vss sg13_lv_nmos w=4u l=2u

* COUPLING REFERENCE
* 35 kOhm drops about 0.37 V below vdda at the reference current. A follower replica at the drivers'
* density hangs from it, so every driver output sits near vdda - 0.37 V. At vdda - 0.42 V the
* sections' PMOS switches distorted at slow_cold, and at vdda - 0.32 V the output stage ran out of
* headroom for its pull-up.
XRT vdda tref vss rppd w=1u l=136.5u
XMRF vref vref tref tref sg13_lv_pmos w=8u l=0.3u
XMRS vref ibias vss vss sg13_lv_nmos w=4u l=2u
* decoupling to vdda, which the levels follow
XCR vref vdda cap_cmim w=14u l=14u
XCB vbp vdda cap_cmim w=14u l=14u
.ends vga_rot_bias
