* NMOS mirror 1:1, smallest unit, in a p-tap ring
* The gate bus is the reference's drain, so D0 is both.
.subckt tc_mirror_array_small D0 D1 S B
XM0 D0 D0 S B sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1 D1 D0 S B sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends
