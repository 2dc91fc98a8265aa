* Common-centroid NMOS pair, middle size, in a p-tap ring
.subckt tc_centroid_pair_middle GA DA SA GB DB SB B
XM1 DA GA SA B sg13_lv_nmos w=4u l=0.3u ng=8
XM2 DB GB SB B sg13_lv_nmos w=4u l=0.3u ng=8
.ends
