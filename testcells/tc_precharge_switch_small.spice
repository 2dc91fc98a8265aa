* PMOS precharge switch, smallest size, in an n-tap ring
.subckt tc_precharge_switch_small D G S B
XM1 D G S B sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends
