* NMOS mirror 1:1:2:4, middle unit, in a p-tap ring
* The gate bus is the reference's drain, so D0 is both. Each unit is its own instance.
.subckt tc_mirror_array_middle D0 D1 D2 D3 S B
XM0 D0 D0 S B sg13_lv_nmos w=1u l=0.5u ng=1
XM1 D1 D0 S B sg13_lv_nmos w=1u l=0.5u ng=1
XM2 D2 D0 S B sg13_lv_nmos w=1u l=0.5u ng=1
XM3 D2 D0 S B sg13_lv_nmos w=1u l=0.5u ng=1
XM4 D3 D0 S B sg13_lv_nmos w=1u l=0.5u ng=1
XM5 D3 D0 S B sg13_lv_nmos w=1u l=0.5u ng=1
XM6 D3 D0 S B sg13_lv_nmos w=1u l=0.5u ng=1
XM7 D3 D0 S B sg13_lv_nmos w=1u l=0.5u ng=1
.ends
