* vga_quad
.subckt vga_quad da db sp sn s x vss
* STRAIGHT PAIR
* da carries the inp side, so straight routes it to sn and outp follows inp
XMS1 sn s da vss sg13_lv_nmos w=20u l=1u ng=2
XMS2 sp s db vss sg13_lv_nmos w=20u l=1u ng=2

* CROSSED PAIR
* same size and orientation as the straight pair, so both paths load da and db alike
XMX1 sp x da vss sg13_lv_nmos w=20u l=1u ng=2
XMX2 sn x db vss sg13_lv_nmos w=20u l=1u ng=2
.ends vga_quad
