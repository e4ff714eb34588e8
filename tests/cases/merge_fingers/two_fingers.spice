* two fingers of one switch, opposite orientation, and one lone device
.subckt pair a b g vss
X0 a g b vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X2 a vss b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
C0 a vss 1f
.ends pair
