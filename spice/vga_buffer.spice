* vga_buffer
.subckt vga_buffer sp sn outp outn vbn vdda vss
* FOLLOWERS
* 100 uA each, gm near 1.5 mS puts the 2 pF pole above 100 MHz
XMFP vdda sp outp vss sg13_lv_nmos w=40u l=0.5u ng=4
XMFN vdda sn outn vss sg13_lv_nmos w=40u l=0.5u ng=4

* SINKS
* ten reference units, wide so Vds stays above Vdsat at the negative output peak
XMSP outp vbn vss vss sg13_lv_nmos w=80u l=2u ng=8
XMSN outn vbn vss vss sg13_lv_nmos w=80u l=2u ng=8
.ends vga_buffer
