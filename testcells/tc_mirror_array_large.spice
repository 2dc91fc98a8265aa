* NMOS mirror 1:1:2:4:8, largest unit, two rows, in a p-tap ring
* The gate bus is the reference's drain, so D0 is both. Each unit is its own instance.
.subckt tc_mirror_array_large D0 D1 D2 D3 D4 S B
XM0 D0 D0 S B sg13_lv_nmos w=4u l=1u ng=1
XM1 D1 D0 S B sg13_lv_nmos w=4u l=1u ng=1
XM2 D2 D0 S B sg13_lv_nmos w=4u l=1u ng=1
XM3 D2 D0 S B sg13_lv_nmos w=4u l=1u ng=1
XM4 D3 D0 S B sg13_lv_nmos w=4u l=1u ng=1
XM5 D3 D0 S B sg13_lv_nmos w=4u l=1u ng=1
XM6 D3 D0 S B sg13_lv_nmos w=4u l=1u ng=1
XM7 D3 D0 S B sg13_lv_nmos w=4u l=1u ng=1
XM8 D4 D0 S B sg13_lv_nmos w=4u l=1u ng=1
XM9 D4 D0 S B sg13_lv_nmos w=4u l=1u ng=1
XM10 D4 D0 S B sg13_lv_nmos w=4u l=1u ng=1
XM11 D4 D0 S B sg13_lv_nmos w=4u l=1u ng=1
XM12 D4 D0 S B sg13_lv_nmos w=4u l=1u ng=1
XM13 D4 D0 S B sg13_lv_nmos w=4u l=1u ng=1
XM14 D4 D0 S B sg13_lv_nmos w=4u l=1u ng=1
XM15 D4 D0 S B sg13_lv_nmos w=4u l=1u ng=1
.ends
