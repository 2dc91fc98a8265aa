v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-centroid pair} -220 -260 0 0 0.5 0.5 {}
T {Two matched devices of one type, A and B. The symbol that names this sheet (centroid_pair_nmos or
centroid_pair_pmos) sets the device type through its device attribute, and the instance sets w, l and ng.
The layout's dummy gates have every terminal on a source and are left out here.
On its own this sheet has no device type, so netlist it through one of those symbols.} -220 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 0 0 1 {name=M1
l=\{l\}
w=\{w\}
ng=\{ng\}
m=1
model=@device
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 0 0 0 {name=M2
l=\{l\}
w=\{w\}
ng=\{ng\}
m=1
model=@device
spiceprefix=X
}
C {lab_pin.sym} -80 -30 0 0 {name=l1 lab=DA}
C {lab_pin.sym} -40 0 2 0 {name=l2 lab=GA}
C {lab_pin.sym} -80 30 0 0 {name=l3 lab=SA}
C {lab_pin.sym} -80 0 0 0 {name=l4 lab=B}
C {lab_pin.sym} 80 -30 2 0 {name=l5 lab=DB}
C {lab_pin.sym} 40 0 0 0 {name=l6 lab=GB}
C {lab_pin.sym} 80 30 2 0 {name=l7 lab=SB}
C {lab_pin.sym} 80 0 2 0 {name=l8 lab=B}
C {ipin.sym} -200 -80 0 0 {name=p1 lab=GA}
C {iopin.sym} -200 -50 0 0 {name=p2 lab=DA}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=SA}
C {ipin.sym} -200 10 0 0 {name=p4 lab=GB}
C {iopin.sym} -200 40 0 0 {name=p5 lab=DB}
C {iopin.sym} -200 70 0 0 {name=p6 lab=SB}
C {iopin.sym} -200 100 0 0 {name=p7 lab=B}
