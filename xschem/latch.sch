v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Precharged cross-coupled latch} -860 -360 0 0 0.6 0.6 {}
T {CLK low: precharge A to PREA and B to PREB. CLK high: evaluate.} -860 -310 0 0 0.3 0.3 {}
T {ports} -860 -200 0 0 0.3 0.3 {}
T {output buffer A} -620 -250 0 0 0.3 0.3 {}
T {precharge} -320 -250 0 0 0.3 0.3 {}
T {cross-coupled pair} -80 -250 0 0 0.3 0.3 {}
T {precharge} 240 -250 0 0 0.3 0.3 {}
T {output buffer B} 420 -250 0 0 0.3 0.3 {}
T {foot} -160 110 0 0 0.3 0.3 {}
N -80 -70 -80 -60 {lab=A}
N -80 -60 -80 -30 {lab=A}
N 80 -70 80 -40 {lab=B}
N 80 -40 80 -30 {lab=B}
N -40 -100 -40 -40 {lab=B}
N -40 -40 -40 0 {lab=B}
N 40 -100 40 -60 {lab=A}
N 40 -60 40 0 {lab=A}
N -80 -60 40 -60 {lab=A}
N -40 -40 80 -40 {lab=B}
N -80 30 -80 60 {lab=F}
N 80 30 80 60 {lab=F}
N -80 60 0 60 {lab=F}
N 0 60 80 60 {lab=F}
N -260 -70 -260 -60 {lab=A}
N -260 -60 -80 -60 {lab=A}
N -400 -60 -260 -60 {lab=A}
N 260 -70 260 -40 {lab=B}
N 80 -40 260 -40 {lab=B}
N 260 -40 400 -40 {lab=B}
N -400 -100 -400 -60 {lab=A}
N -400 -60 -400 0 {lab=A}
N -440 -70 -440 -40 {lab=NA}
N -440 -40 -440 -30 {lab=NA}
N -560 -40 -440 -40 {lab=NA}
N -560 -100 -560 -40 {lab=NA}
N -560 -40 -560 0 {lab=NA}
N -600 -70 -600 -40 {lab=QA}
N -600 -40 -600 -30 {lab=QA}
N -660 -40 -600 -40 {lab=QA}
N 400 -100 400 -40 {lab=B}
N 400 -40 400 0 {lab=B}
N 440 -70 440 -40 {lab=NB}
N 440 -40 440 -30 {lab=NB}
N 440 -40 560 -40 {lab=NB}
N 560 -100 560 -40 {lab=NB}
N 560 -40 560 0 {lab=NB}
N 600 -70 600 -40 {lab=QB}
N 600 -40 600 -30 {lab=QB}
N 600 -40 660 -40 {lab=QB}
N -660 -200 -600 -200 {lab=VDD}
N -600 -200 -440 -200 {lab=VDD}
N -440 -200 -80 -200 {lab=VDD}
N -80 -200 80 -200 {lab=VDD}
N 80 -200 440 -200 {lab=VDD}
N 440 -200 600 -200 {lab=VDD}
N 600 -200 660 -200 {lab=VDD}
N -660 180 -600 180 {lab=VSS}
N -600 180 -440 180 {lab=VSS}
N -440 180 0 180 {lab=VSS}
N 0 180 440 180 {lab=VSS}
N 440 180 600 180 {lab=VSS}
N 600 180 660 180 {lab=VSS}
N -600 -200 -600 -130 {lab=VDD}
N -440 -200 -440 -130 {lab=VDD}
N -80 -200 -80 -130 {lab=VDD}
N 80 -200 80 -130 {lab=VDD}
N 440 -200 440 -130 {lab=VDD}
N 600 -200 600 -130 {lab=VDD}
N -600 30 -600 180 {lab=VSS}
N -440 30 -440 180 {lab=VSS}
N 440 30 440 180 {lab=VSS}
N 600 30 600 180 {lab=VSS}
N 0 120 0 180 {lab=VSS}
N -80 -100 -80 -130 {lab=VDD}
N 80 -100 80 -130 {lab=VDD}
N 0 90 0 120 {lab=VSS}
N -440 -100 -440 -130 {lab=VDD}
N -440 0 -440 30 {lab=VSS}
N -600 -100 -600 -130 {lab=VDD}
N -600 0 -600 30 {lab=VSS}
N 440 -100 440 -130 {lab=VDD}
N 440 0 440 30 {lab=VSS}
N 600 -100 600 -130 {lab=VDD}
N 600 0 600 30 {lab=VSS}
N -260 -160 -260 -130 {lab=PREA}
N 260 -160 260 -130 {lab=PREB}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -100 0 1 {name=MP1
l=0.13u
w=5.2u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 0 0 1 {name=MN1
l=0.18u
w=9.2u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -100 0 0 {name=MP2
l=0.13u
w=5.2u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 0 0 0 {name=MN2
l=0.18u
w=9.2u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 90 0 0 {name=MF
l=0.13u
w=1.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -100 0 0 {name=MPA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -100 0 1 {name=MPB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -100 0 1 {name=MPA1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 0 0 1 {name=MNA1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -100 0 1 {name=MPA2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 0 0 1 {name=MNA2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -100 0 0 {name=MPB1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MNB1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -100 0 0 {name=MPB2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=MNB2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -660 -200 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 660 -200 2 0 {name=l2 lab=VDD}
C {lab_pin.sym} -660 180 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 660 180 2 0 {name=l4 lab=VSS}
C {lab_pin.sym} -260 -60 0 0 {name=l5 lab=A}
C {lab_pin.sym} 260 -40 2 0 {name=l6 lab=B}
C {lab_pin.sym} -80 60 0 0 {name=l7 lab=F}
C {lab_pin.sym} -440 -40 0 0 {name=l8 lab=NA}
C {lab_pin.sym} 440 -40 2 0 {name=l9 lab=NB}
C {lab_pin.sym} -660 -40 0 0 {name=l10 lab=QA}
C {lab_pin.sym} 660 -40 2 0 {name=l11 lab=QB}
C {lab_pin.sym} -300 -100 0 0 {name=l12 lab=CLK}
C {lab_pin.sym} 300 -100 2 0 {name=l13 lab=CLK}
C {lab_pin.sym} -40 90 0 0 {name=l14 lab=CLK}
C {lab_pin.sym} -260 -160 0 0 {name=l15 lab=PREA}
C {lab_pin.sym} 260 -160 2 0 {name=l16 lab=PREB}
C {lab_pin.sym} -80 0 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 80 0 2 0 {name=l18 lab=VSS}
C {lab_pin.sym} -260 -100 2 0 {name=l19 lab=VDD}
C {lab_pin.sym} 260 -100 0 0 {name=l20 lab=VDD}
C {iopin.sym} -840 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -840 -130 0 0 {name=p2 lab=VSS}
C {ipin.sym} -840 -100 0 0 {name=p3 lab=CLK}
C {iopin.sym} -840 -70 0 0 {name=p4 lab=PREA}
C {iopin.sym} -840 -40 0 0 {name=p5 lab=PREB}
C {iopin.sym} -840 -10 0 0 {name=p6 lab=A}
C {iopin.sym} -840 20 0 0 {name=p7 lab=B}
C {opin.sym} -840 50 0 0 {name=p8 lab=QA}
C {opin.sym} -840 80 0 0 {name=p9 lab=QB}
