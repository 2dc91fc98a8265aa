* NMOS switch, largest size, in a p-tap ring
.subckt tc_precharge_switch_large D G S B
XM1 D G S B sg13_lv_nmos w=2u l=0.13u ng=1
.ends
