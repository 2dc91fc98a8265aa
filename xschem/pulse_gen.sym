v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=CK dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=EN dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=CLK dir=out}
B 5 117.5 17.5 122.5 22.5 {name=STB dir=out}
T {VDD} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 60 0 0 0.2 0.2 {hcenter=true}
T {CK} -95 -27 0 0 0.2 0.2 {}
T {EN} -95 13 0 0 0.2 0.2 {}
T {CLK} 95 -27 0 1 0.2 0.2 {}
T {STB} 95 13 0 1 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -100 0 0 0.25 0.25 {}
