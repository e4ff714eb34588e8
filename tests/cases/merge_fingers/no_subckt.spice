X0 a g b vss sg13_lv_nmos w=10u l=1u
