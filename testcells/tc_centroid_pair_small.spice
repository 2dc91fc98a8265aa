* Common-centroid NMOS pair, smallest size, in a p-tap ring
.subckt tc_centroid_pair_small GA DA SA GB DB SB B
XM1 DA GA SA B sg13_lv_nmos w=1.2u l=0.13u ng=4
XM2 DB GB SB B sg13_lv_nmos w=1.2u l=0.13u ng=4
.ends
