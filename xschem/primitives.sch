v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Primitive library sheet} -360 -280 0 0 0.5 0.5 {}
T {One instance of each primitive. Its netlist holds the primitives' subcircuits with their parameters.} -360 -240 0 0 0.3 0.3 {}
C {cross_pair_nmos.sym} -200 -100 0 0 {name=x1
w=1u
l=0.13u
ng=1
}
C {lab_pin.sym} -280 -120 0 0 {name=l1 lab=n_d1}
C {lab_pin.sym} -120 -120 2 0 {name=l2 lab=n_d2}
C {lab_pin.sym} -200 -40 0 0 {name=l3 lab=n_s}
C {lab_pin.sym} -200 -160 0 0 {name=l4 lab=n_b}
C {cross_pair_pmos.sym} 200 -100 0 0 {name=x2
w=1u
l=0.13u
ng=1
}
C {lab_pin.sym} 120 -120 0 0 {name=l5 lab=p_d1}
C {lab_pin.sym} 280 -120 2 0 {name=l6 lab=p_d2}
C {lab_pin.sym} 200 -40 0 0 {name=l7 lab=p_s}
C {lab_pin.sym} 200 -160 0 0 {name=l8 lab=p_b}
C {precharge_switch.sym} -200 120 0 0 {name=x3
w=0.5u
l=0.13u
ng=1
}
C {ipin.sym} -260 120 0 0 {name=p1 lab=sw_g}
C {lab_pin.sym} -180 170 2 0 {name=l9 lab=sw_d}
C {lab_pin.sym} -180 70 2 0 {name=l10 lab=sw_s}
C {lab_pin.sym} -140 120 2 0 {name=l11 lab=sw_b}
C {guard_ring.sym} 200 100 0 0 {name=x4}
C {lab_pin.sym} 200 150 2 0 {name=l12 lab=ring}
C {centroid_pair_nmos.sym} -200 320 0 0 {name=x5
w=1.2u
l=0.13u
ng=4
}
C {ipin.sym} -280 280 0 0 {name=p2 lab=cn_ga}
C {lab_pin.sym} -280 320 0 0 {name=l14 lab=cn_da}
C {lab_pin.sym} -280 360 0 0 {name=l15 lab=cn_sa}
C {ipin.sym} -120 280 2 0 {name=p3 lab=cn_gb}
C {lab_pin.sym} -120 320 2 0 {name=l17 lab=cn_db}
C {lab_pin.sym} -120 360 2 0 {name=l18 lab=cn_sb}
C {lab_pin.sym} -200 240 0 0 {name=l19 lab=cn_b}
C {centroid_pair_pmos.sym} 200 320 0 0 {name=x6
w=1.2u
l=0.13u
ng=4
}
C {ipin.sym} 120 280 0 0 {name=p4 lab=cp_ga}
C {lab_pin.sym} 120 320 0 0 {name=l21 lab=cp_da}
C {lab_pin.sym} 120 360 0 0 {name=l22 lab=cp_sa}
C {ipin.sym} 280 280 2 0 {name=p5 lab=cp_gb}
C {lab_pin.sym} 280 320 2 0 {name=l24 lab=cp_db}
C {lab_pin.sym} 280 360 2 0 {name=l25 lab=cp_sb}
C {lab_pin.sym} 200 240 0 0 {name=l26 lab=cp_b}
C {mirror_array_1_1_2_4_nmos.sym} -200 760 0 0 {name=xmirror1
w=1u
l=0.5u
}
C {lab_pin.sym} -260 700 0 0 {name=lmirror1 lab=m4_d0}
C {lab_pin.sym} -220 700 0 0 {name=lmirror2 lab=m4_d1}
C {lab_pin.sym} -180 700 2 0 {name=lmirror3 lab=m4_d2}
C {lab_pin.sym} -140 700 2 0 {name=lmirror4 lab=m4_d3}
C {lab_pin.sym} -200 820 0 0 {name=lmirror5 lab=m4_s}
C {lab_pin.sym} -80 760 2 0 {name=lmirror6 lab=m4_b}
C {mirror_array_1_8_nmos.sym} 200 760 0 0 {name=xmirror2
w=1u
l=0.5u
}
C {lab_pin.sym} 180 700 0 0 {name=lmirror7 lab=m8_d0}
C {lab_pin.sym} 220 700 2 0 {name=lmirror8 lab=m8_d1}
C {lab_pin.sym} 200 820 0 0 {name=lmirror9 lab=m8_s}
C {lab_pin.sym} 280 760 2 0 {name=lmirror10 lab=m8_b}
