* Cross-coupled NMOS pair, largest size, in a p-tap ring
.subckt tc_cross_pair_large D1 D2 S B
XM1 D1 D2 S B sg13_lv_nmos w=6.4u l=0.18u ng=4
XM2 D2 D1 S B sg13_lv_nmos w=6.4u l=0.18u ng=4
.ends
