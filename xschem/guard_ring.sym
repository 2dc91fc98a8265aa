v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 -30 -20 30 -20 {}
L 4 30 -20 30 20 {}
L 4 30 20 -30 20 {}
L 4 -30 20 -30 -20 {}
L 4 0 30 0 50 {}
B 5 -2.5 47.5 2.5 52.5 {name=TAP dir=inout}
T {TAP} 5 35 0 0 0.15 0.15 {}
T {@symname} -25 -15 0 0 0.2 0.2 {}
T {@name} 45 -30 0 0 0.2 0.2 {}
