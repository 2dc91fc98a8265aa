v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname w=@w l=@l ng=@ng"
template="name=x1 w=1u l=0.13u ng=1 device=sg13_lv_nmos"
extra="device"
schematic=cross_pair.sch
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 0 40 0 60 {}
L 4 0 -60 0 -40 {}
L 4 -40 -20 40 20 {}
L 4 40 -20 -40 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=D1 dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=D2 dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=S dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=B dir=inout}
T {D1} -55 -30 0 0 0.15 0.15 {}
T {D2} 55 -30 0 1 0.15 0.15 {}
T {S} 5 25 0 0 0.15 0.15 {}
T {B} 5 -35 0 0 0.15 0.15 {}
T {@symname} 65 20 0 0 0.2 0.2 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
T {w=@w l=@l ng=@ng} 65 38 0 0 0.15 0.15 {layer=13}
