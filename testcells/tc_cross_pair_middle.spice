* Cross-coupled PMOS pair, middle size, in an n-tap ring
.subckt tc_cross_pair_middle D1 D2 S B
XM1 D1 D2 S B sg13_lv_pmos w=2u l=0.13u ng=2
XM2 D2 D1 S B sg13_lv_pmos w=2u l=0.13u ng=2
.ends
