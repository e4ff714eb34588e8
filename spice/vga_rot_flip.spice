* vga_rot_flip
.subckt vga_rot_flip inp inn outp outn straight crossed vss
* NMOS at 0.45 V with 1.2 V on the gate. Its only load is the coupling capacitor in series with a
* gate, so 4 um is ample. Straight and crossed pairs are the same device.
XSPP outp straight inp vss sg13_lv_nmos w=4u l=0.13u
XSNN outn straight inn vss sg13_lv_nmos w=4u l=0.13u
XXPN outn crossed inp vss sg13_lv_nmos w=4u l=0.13u
XXNP outp crossed inn vss sg13_lv_nmos w=4u l=0.13u
.ends vga_rot_flip
