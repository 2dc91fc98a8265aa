v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current mirror array 1:8} -220 -260 0 0 0.5 0.5 {}
T {A diode-connected reference of one unit on D0 and an output of 8 units on D1.
Each unit is one sg13_lv_nmos of w and l from the instance, repeated rather than multiplied.
The gate line is D0, which the layout also labels G on its gate bus; a second port
on the same net would be left open in the netlist, so the subcircuit has D0 only.} -220 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=M0_1
l=\{l\}
w=\{w\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -80 -30 2 0 {name=l1 lab=D0}
C {lab_pin.sym} -120 0 0 0 {name=l2 lab=D0}
C {lab_pin.sym} -80 30 2 0 {name=l3 lab=S}
C {lab_pin.sym} -80 0 2 0 {name=l4 lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 0 0 0 {name=M1_1
l=\{l\}
w=\{w\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 40 -30 2 0 {name=l5 lab=D1}
C {lab_pin.sym} 0 0 0 0 {name=l6 lab=D0}
C {lab_pin.sym} 40 30 2 0 {name=l7 lab=S}
C {lab_pin.sym} 40 0 2 0 {name=l8 lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 0 0 0 {name=M1_2
l=\{l\}
w=\{w\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 160 -30 2 0 {name=l9 lab=D1}
C {lab_pin.sym} 120 0 0 0 {name=l10 lab=D0}
C {lab_pin.sym} 160 30 2 0 {name=l11 lab=S}
C {lab_pin.sym} 160 0 2 0 {name=l12 lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M1_3
l=\{l\}
w=\{w\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -30 2 0 {name=l13 lab=D1}
C {lab_pin.sym} 240 0 0 0 {name=l14 lab=D0}
C {lab_pin.sym} 280 30 2 0 {name=l15 lab=S}
C {lab_pin.sym} 280 0 2 0 {name=l16 lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 0 {name=M1_4
l=\{l\}
w=\{w\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 400 -30 2 0 {name=l17 lab=D1}
C {lab_pin.sym} 360 0 0 0 {name=l18 lab=D0}
C {lab_pin.sym} 400 30 2 0 {name=l19 lab=S}
C {lab_pin.sym} 400 0 2 0 {name=l20 lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M1_5
l=\{l\}
w=\{w\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -30 2 0 {name=l21 lab=D1}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=D0}
C {lab_pin.sym} 520 30 2 0 {name=l23 lab=S}
C {lab_pin.sym} 520 0 2 0 {name=l24 lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=M1_6
l=\{l\}
w=\{w\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 -30 2 0 {name=l25 lab=D1}
C {lab_pin.sym} 600 0 0 0 {name=l26 lab=D0}
C {lab_pin.sym} 640 30 2 0 {name=l27 lab=S}
C {lab_pin.sym} 640 0 2 0 {name=l28 lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 0 0 0 {name=M1_7
l=\{l\}
w=\{w\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 -30 2 0 {name=l29 lab=D1}
C {lab_pin.sym} 720 0 0 0 {name=l30 lab=D0}
C {lab_pin.sym} 760 30 2 0 {name=l31 lab=S}
C {lab_pin.sym} 760 0 2 0 {name=l32 lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 0 0 0 {name=M1_8
l=\{l\}
w=\{w\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 -30 2 0 {name=l33 lab=D1}
C {lab_pin.sym} 840 0 0 0 {name=l34 lab=D0}
C {lab_pin.sym} 880 30 2 0 {name=l35 lab=S}
C {lab_pin.sym} 880 0 2 0 {name=l36 lab=B}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=D0}
C {iopin.sym} -200 -70 0 0 {name=p2 lab=D1}
C {iopin.sym} -200 -40 0 0 {name=p3 lab=S}
C {iopin.sym} -200 -10 0 0 {name=p4 lab=B}
