v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Precharge switch} -180 -160 0 0 0.5 0.5 {}
T {One PMOS switch. Sizes come from the instance (w, l, ng).} -180 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=\{l\}
w=\{w\}
ng=\{ng\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=G}
C {lab_pin.sym} 20 -30 2 0 {name=l2 lab=S}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=D}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=B}
C {iopin.sym} -160 -40 0 0 {name=p1 lab=D}
C {ipin.sym} -160 -10 0 0 {name=p2 lab=G}
C {iopin.sym} -160 20 0 0 {name=p3 lab=S}
C {iopin.sym} -160 50 0 0 {name=p4 lab=B}
