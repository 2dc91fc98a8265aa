v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=CLK dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=PREA dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=PREB dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=A dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=B dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=QA dir=out}
B 5 117.5 57.5 122.5 62.5 {name=QB dir=out}
T {VDD} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 80 0 0 0.2 0.2 {hcenter=true}
T {CLK} -95 -47 0 0 0.2 0.2 {}
T {PREA} -95 -7 0 0 0.2 0.2 {}
T {PREB} -95 33 0 0 0.2 0.2 {}
T {A} 95 -67 0 1 0.2 0.2 {}
T {B} 95 -27 0 1 0.2 0.2 {}
T {QA} 95 13 0 1 0.2 0.2 {}
T {QB} 95 53 0 1 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -120 0 0 0.25 0.25 {}
