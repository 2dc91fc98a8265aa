v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname w=@w l=@l"
template="name=x1 w=1u l=0.13u"
}
V {}
S {}
E {}
L 4 -100 -40 100 -40 {}
L 4 100 -40 100 40 {}
L 4 100 40 -100 40 {}
L 4 -100 40 -100 -40 {}
L 4 -60 -60 -60 -40 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 60 -60 60 -40 {}
L 4 0 40 0 60 {}
L 4 100 0 120 0 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=D0 dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=D1 dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=D2 dir=inout}
B 5 57.5 -62.5 62.5 -57.5 {name=D3 dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=S dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=B dir=inout}
T {D0} -65 -35 0 0 0.15 0.15 {}
T {D1} -25 -35 0 0 0.15 0.15 {}
T {D2} 15 -35 0 0 0.15 0.15 {}
T {D3} 55 -35 0 0 0.15 0.15 {}
T {S} 5 25 0 0 0.15 0.15 {}
T {B} 95 -5 0 1 0.15 0.15 {}
T {@symname} -100 45 0 0 0.2 0.2 {}
T {@name} 105 -55 0 0 0.2 0.2 {}
T {w=@w l=@l} 105 20 0 0 0.15 0.15 {layer=13}
