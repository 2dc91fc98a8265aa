* Common-centroid PMOS pair, largest size, two rows, in an n-tap ring
.subckt tc_centroid_pair_large GA DA SA GB DB SB B
XM1 DA GA SA B sg13_lv_pmos w=16u l=0.3u ng=16
XM2 DB GB SB B sg13_lv_pmos w=16u l=0.3u ng=16
.ends
