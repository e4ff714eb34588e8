.subckt one a b g vss
X0 a g b vss sg13_lv_nmos w=20u l=1u ng=2 pre_layout=0
.ends one
