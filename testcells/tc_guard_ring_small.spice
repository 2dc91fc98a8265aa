* P-tap guard ring, small size, biasing the smallest NMOS switch
.subckt tc_guard_ring_small D G S B
XM1 D G S B sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends
