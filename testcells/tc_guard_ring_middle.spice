* N-tap guard ring, middle size, biasing the smallest PMOS switch
.subckt tc_guard_ring_middle D G S B
XM1 D G S B sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends
