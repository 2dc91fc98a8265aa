v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname w=@w l=@l ng=@ng"
template="name=x1 w=0.5u l=0.13u ng=1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 20 -50 20 -30 {}
L 4 20 30 20 50 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
B 5 17.5 47.5 22.5 52.5 {name=D dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=G dir=in}
B 5 17.5 -52.5 22.5 -47.5 {name=S dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=B dir=inout}
T {D} 25 15 0 0 0.15 0.15 {}
T {G} -35 -5 0 0 0.15 0.15 {}
T {S} 25 -25 0 0 0.15 0.15 {}
T {B} 35 -5 0 1 0.15 0.15 {}
T {@symname} -110 -60 0 0 0.2 0.2 {}
T {@name} -110 -42 0 0 0.2 0.2 {}
T {w=@w l=@l ng=@ng} 45 18 0 0 0.15 0.15 {layer=13}
