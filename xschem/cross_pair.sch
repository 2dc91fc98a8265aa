v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled pair} -220 -260 0 0 0.5 0.5 {}
T {Two devices of one type. The symbol that names this sheet (cross_pair_nmos or cross_pair_pmos)
sets the device type through its device attribute, and the instance sets w, l and ng.
On its own this sheet has no device type, so netlist it through one of those symbols.} -220 -200 0 0 0.3 0.3 {}
N -80 -80 -80 -50 {lab=D1}
N -80 -50 -80 -30 {lab=D1}
N 80 -80 80 -40 {lab=D2}
N 80 -40 80 -30 {lab=D2}
N -80 -50 40 -50 {lab=D1}
N 40 -50 40 0 {lab=D1}
N -40 -40 80 -40 {lab=D2}
N -40 -40 -40 0 {lab=D2}
N -80 30 -80 60 {lab=S}
N 80 30 80 60 {lab=S}
N -80 60 0 60 {lab=S}
N 0 60 80 60 {lab=S}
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
C {lab_pin.sym} -80 -80 0 0 {name=l1 lab=D1}
C {lab_pin.sym} 80 -80 2 0 {name=l2 lab=D2}
C {lab_pin.sym} 0 60 2 0 {name=l3 lab=S}
C {lab_pin.sym} -80 0 0 0 {name=l4 lab=B}
C {lab_pin.sym} 80 0 2 0 {name=l5 lab=B}
C {iopin.sym} -200 -80 0 0 {name=p1 lab=D1}
C {iopin.sym} -200 -50 0 0 {name=p2 lab=D2}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=S}
C {iopin.sym} -200 10 0 0 {name=p4 lab=B}
