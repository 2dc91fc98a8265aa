v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname w=@w l=@l ng=@ng"
template="name=x1 w=1.2u l=0.13u ng=4 device=sg13_lv_nmos"
extra="device"
schematic=centroid_pair.sch
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
L 4 0 -80 0 -60 {}
L 4 -20 -20 20 -20 {}
L 4 20 -20 20 20 {}
L 4 20 20 -20 20 {}
L 4 -20 20 -20 -20 {}
L 4 -20 -20 20 20 {}
L 4 20 -20 -20 20 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=GA dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=DA dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=SA dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=GB dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=DB dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=SB dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=B dir=inout}
T {GA} -55 -45 0 0 0.15 0.15 {}
T {DA} -55 -5 0 0 0.15 0.15 {}
T {SA} -55 35 0 0 0.15 0.15 {}
T {GB} 55 -45 0 1 0.15 0.15 {}
T {DB} 55 -5 0 1 0.15 0.15 {}
T {SB} 55 35 0 1 0.15 0.15 {}
T {B} 5 -55 0 0 0.15 0.15 {}
T {@symname} 65 45 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {w=@w l=@l ng=@ng} 65 63 0 0 0.15 0.15 {layer=13}
