* Cross-coupled NMOS pair, smallest size, in a p-tap ring
.subckt tc_cross_pair_small D1 D2 S B
XM1 D1 D2 S B sg13_lv_nmos w=0.6u l=0.13u ng=2
XM2 D2 D1 S B sg13_lv_nmos w=0.6u l=0.13u ng=2
.ends
